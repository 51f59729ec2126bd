import argparse
import csv
import itertools
import re
import sys
from pathlib import Path

from measure import MeasureError, leakage
from measure.records import config_files, read_text
from measure.state import FALLBACK

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s.*)?")
POST_ERROR = re.compile(r"measure\.\w+: (.*)")
NGSPICE_ERROR = re.compile(r"\s*(?:error|fatal)\b:?\s*(.*)|.*\b(timestep too small)\b", re.IGNORECASE)
NGSPICE_LINE = re.compile(r"\s*error on line (\d+)", re.IGNORECASE)
FAILED_MEASURE = re.compile(r"\s*error:\s*measure\b", re.IGNORECASE)
# what signoff prints for a run that gave figures: "name=value, name=value and 3 more"
SIGNOFF_VALUES = re.compile(r"\w+=[^,]+(?:, \w+=[^,]+)*(?: and \d+ more)?|no line 'name = number' was printed")
COMPLETED = "completed"
FELL_BACK = "the operating point fell back to a transient one"
# benches whose post keeps its runs in tables of its own
KEPT = {"leakage": leakage.saved_runs}


def run_folder(label):
    # as signoff names a run folder after its corner and --at values, "tt leak=1e-13"
    return re.sub(r"[^\w.+-]", "_", label)


def folder_name(corner, changes):
    return run_folder(" ".join([corner, *(f"{name}={value}" for name, value in changes)]))


def at_value(word):
    return float(word) if re.fullmatch(NUMBER, word) else word


def parse_command(text):
    """The configuration, benches, corners and --at sweeps of one signoff sim call."""
    words = text.split()
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise MeasureError(f"'{text.strip()}' is not a signoff sim call")
    benches = list(itertools.takewhile(lambda word: not word.startswith("-"), words[3:]))
    corners, sweeps = None, []
    for option, value in zip(words, words[1:]):
        if option == "--corner":
            corners = value.split(",")
        elif option == "--at":
            name, _, values = value.partition("=")
            if not name or not values:
                raise MeasureError(f"--at {value} is not NAME=VALUES")
            sweeps.append((name, [at_value(word) for word in values.split(",")]))
    if not benches or not corners:
        raise MeasureError(f"'{text.strip()}' names no bench or no --corner")
    return {"config": words[2], "benches": benches, "corners": corners, "sweeps": sweeps}


def expected_runs(call):
    """Each bench's runs in the order of the call, as (bench, corner, changes, folder name)."""
    runs = []
    names = [name for name, _ in call["sweeps"]]
    for bench in call["benches"]:
        for corner in call["corners"]:
            for values in itertools.product(*(values for _, values in call["sweeps"])):
                changes = tuple(zip(names, values))
                runs.append((bench, corner, changes, folder_name(corner, changes)))
    return runs


def spec_rows(config, benches):
    rows = []
    # the included files first, in the order that signoff lists their rows
    for data in reversed(list(config_files(config))):
        for row in data.get("spec", []):
            bench, _, quantity = row.get("figure", "").partition(".")
            if bench in benches:
                rows.append(row | {"bench": bench, "quantity": quantity.lower()})
    return rows


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise MeasureError(f"{path} does not have the columns row, where, value and netlist")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path} line {number} has no number in its value column") from None
                values.setdefault(record["row"], []).append((value, record["where"], record["netlist"]))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return values


def printed_values(text):
    found = {}
    for line in text.splitlines():
        match = PRINTED.fullmatch(line)
        if match:
            found.setdefault(match.group(1).lower(), float(match.group(2)))
    return found


def summary_file(path):
    """Figures and failures of a post's own summary: name,value rows, or one row under a header."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    figures, failures = {}, []
    if lines and lines[0] == ["name", "value"]:
        pairs = lines[1:]
    elif len(lines) == 2 and len(lines[0]) == len(lines[1]):
        pairs = list(zip(*lines))
    else:
        return figures, failures
    for number, pair in enumerate(pairs, start=2):
        if len(pair) != 2:
            raise MeasureError(f"{path} line {number} is not a name and a value")
        name, value = pair
        if name == "failure":
            failures.append(value)
        elif re.fullmatch(NUMBER, value.strip()):
            figures.setdefault(name.lower(), float(value))
    return figures, failures


def ngspice_error(text):
    line_number = None
    for line in text.splitlines():
        located = NGSPICE_LINE.match(line)
        if located:
            line_number = located.group(1)
            continue
        match = NGSPICE_ERROR.fullmatch(line)
        if match and not FAILED_MEASURE.match(line):
            message = (match.group(1) or match.group(2)).strip()
            return f"ngspice (line {line_number}): {message}" if line_number else f"ngspice: {message}"
    return None


def signoff_verdicts(log):
    """{(bench, run folder name): what signoff printed for that run} from its printed output."""
    verdicts = {}
    for line in read_text(log).splitlines():
        match = re.fullmatch(r"(\w[\w-]*) ([^:]+): (.*)", line.strip())
        if match and match.group(1) != "row":
            verdicts[(match.group(1), run_folder(match.group(2)))] = match.group(3)
    return verdicts


def built_run(folder, verdict):
    """The figures that one run printed, and its reason if it failed, from its signoff run folder."""
    logs = {step: read_text(folder / f"{step}.log") if (folder / f"{step}.log").exists() else "" for step in ("post", "command", "run")}
    figures = {}
    for step in ("post", "command", "run"):
        figures = printed_values(logs[step]) | figures
    for path in sorted(folder.glob("*.csv")):
        figures = summary_file(path)[0] | figures

    reason = None
    if not SIGNOFF_VALUES.fullmatch(verdict):
        step = re.match(r"the (post|command) of bench", verdict)
        errors = [match.group(1) for match in map(POST_ERROR.fullmatch, logs[step.group(1)].splitlines()) if match] if step else []
        reason = errors[-1] if errors else ngspice_error(logs["run"]) or verdict
    elif FALLBACK in logs["run"]:
        reason = FELL_BACK
    return figures, reason


def built_runs(build, call):
    verdicts = signoff_verdicts(f"{build}.log")
    runs = {}
    for bench, _, _, name in expected_runs(call):
        folder = Path(build) / "spec" / bench / name
        if not folder.is_dir():
            runs[(bench, name)] = ({}, "signoff left no run folder")
            continue
        if (bench, name) not in verdicts:
            raise MeasureError(f"{build}.log holds no line for the {bench} run {name}")
        runs[(bench, name)] = built_run(folder, verdicts[(bench, name)])
    return runs


def saved_runs(record, call):
    """The same from the runs' own summaries as the record keeps them, named RUN_FILE.csv."""
    runs = {}
    for bench, _, _, name in expected_runs(call):
        if bench in KEPT:
            continue
        figures, failures = {}, []
        for path in sorted(Path(record).glob(f"{name}_*.csv")):
            found, failed = summary_file(path)
            figures = found | figures
            failures += failed
        if figures or failures:
            runs[(bench, name)] = (figures, failures[-1] if failures else None)
    for bench, reader in KEPT.items():
        if bench in call["benches"]:
            for (corner, changes), result in reader(record).items():
                runs[(bench, folder_name(corner, changes))] = result
    return runs


def margin(row, value):
    bounds = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(bounds, default=0)


def limit_text(row):
    parts = [f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    return ", ".join(parts) or "no limit"


def number(value):
    return f"{value:.5g}"


def cell(text):
    return str(text).replace("|", r"\|")


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def where_label(corner, changes):
    return " ".join([corner, *(f"{name}={value:g}" if isinstance(value, float) else f"{name}={value}" for name, value in changes)])


def row_line(row, judged, printed, count):
    stretch = " (stretch)" if row.get("stretch") else ""
    if judged:
        located = [(value, where) for value, where, _ in judged]
        word = "measured" if limit_text(row) == "no limit" else "met"
        if any(margin(row, value) < 0 for value, _ in located):
            word = "missed"
        if any(netlist == "schematic" for _, _, netlist in judged):
            word += " on the schematic"
        status = word + stretch
    elif printed:
        located = printed
        status = f"printed by {len(printed)} of {count} runs, not judged because a run failed" + stretch
    else:
        return [row["name"], row["figure"], limit_text(row), "", "", "", "", row.get("unit", ""), "not printed by any run" + stretch]
    worst, where = min(located, key=lambda pair: margin(row, pair[0]))
    values = [value for value, _ in located]
    return [row["name"], row["figure"], limit_text(row), number(worst), where, number(min(values)), number(max(values)),
            row.get("unit", ""), status]


def judged_figures(runs, call, rows, values):
    # signoff's judged values are figures that each run printed as well
    names = {name for _, _, _, name in expected_runs(call)}
    for row in rows:
        for value, where, _ in values.get(row["name"], []):
            name = run_folder(where)
            if name not in names:
                raise MeasureError(f"values.csv holds {row['name']} at {where}, which is no run of the call")
            figures, reason = runs.get((row["bench"], name), ({}, None))
            runs[(row["bench"], name)] = (figures | {row["quantity"]: value}, reason)


def write_runs(path, header, entries):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(entries)


def table(record, target, source, runs, call, command, rows, values, note=None):
    order = expected_runs(call)
    lines = [
        f"Made by `{target}` from {source}. The call was",
        "",
        f"    {command.strip()}",
        "",
        "A row that signoff judged carries its values. A row that it could not judge, because a run failed,",
        "carries the figures that the runs printed, and each failed run gives its reason.",
        "",
        "## Rows",
        "",
    ]
    summary = []
    for row in rows:
        mine = [(bench, corner, changes, name) for bench, corner, changes, name in order if bench == row["bench"]]
        printed = [(runs[(bench, name)][0][row["quantity"]], where_label(corner, changes))
                   for bench, corner, changes, name in mine
                   if (bench, name) in runs and row["quantity"] in runs[(bench, name)][0]]
        summary.append(row_line(row, values.get(row["name"], []), printed, len(mine)))
    lines += [markdown(["Row", "Figure", "Limit", "Worst", "Where", "Least", "Greatest", "Unit", "Status"], summary), ""]

    # every figure again at full precision in runs.csv, for the plots
    failed = 0
    sweeps = [name for name, _ in call["sweeps"]]
    every = [row["quantity"] for row in rows] + [figure for figures, _ in runs.values() for figure in figures]
    every = list(dict.fromkeys(every))
    full = []
    for bench in call["benches"]:
        mine = [(corner, changes, name) for each, corner, changes, name in order if each == bench]
        wanted = [row["quantity"] for row in rows if row["bench"] == bench]
        names = list(dict.fromkeys(wanted + [figure for _, _, name in mine for figure in runs.get((bench, name), ({}, None))[0]]))
        entries = []
        for corner, changes, name in mine:
            figures, reason = runs.get((bench, name), ({}, "the record keeps nothing of this run"))
            failed += reason is not None
            swept = [f"{value:g}" if isinstance(value, float) else value for _, value in changes]
            shown = [number(figures[figure]) if figure in figures else "" for figure in names]
            entries.append([corner, *swept, *shown, reason or COMPLETED])
            kept = [repr(figures[figure]) if figure in figures else "" for figure in every]
            full.append([bench, corner, *swept, *kept, reason or COMPLETED])
        lines += [f"## Runs of {bench}", "", markdown(["Corner", *sweeps, *names, "Result"], entries), ""]
    if note:
        lines += [note, ""]
    (Path(record) / "table.md").write_text("\n".join(lines))
    write_runs(Path(record) / "runs.csv", ["bench", "corner", *sweeps, *every, "result"], full)
    return failed


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m measure.record_table",
                                        description="A record's table from what its runs printed")
    arguments.add_argument("record", help="the record's folder under runs/, with its command and values.csv")
    arguments.add_argument("target", help="the make target that runs the record")
    arguments.add_argument("--build", metavar="FOLDER", help="signoff's output folder of the call, beside its printed output FOLDER.log")
    arguments.add_argument("--note", help="a paragraph placed under the tables")
    options = arguments.parse_args(argv)
    try:
        command = read_text(Path(options.record) / "command")
        call = parse_command(command)
        rows = spec_rows(call["config"], call["benches"])
        values = read_values(Path(options.record) / "values.csv")
        if options.build:
            runs, source = built_runs(options.build, call), f"what each of its runs printed in `{options.build}`"
        else:
            runs, source = saved_runs(options.record, call), "signoff's values and the runs' own summaries that this folder keeps"
        judged_figures(runs, call, rows, values)
        failed = table(options.record, options.target, source, runs, call, command, rows, values, options.note)
    except (MeasureError, OSError) as error:
        print(f"measure.record_table: {error}", file=sys.stderr)
        sys.exit(1)
    if failed:
        print(f"measure.record_table: {options.record}/table.md records {failed} failed runs", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
