import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from measure import MeasureError
from measure.op_page import simple_table
from measure.post import named_runs
from measure.sideband import SETTLE, TONE
from measure.state import FALLBACK
from measure.wrdata import read_printed

EXTRACTED = ("ota_pair", "cfb_array")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SIDEBAND_FIGURES = (
    "carrier_mv",
    "tone_mv",
    "lower_uv_per_v",
    "upper_uv_per_v",
    "floor_uv_per_v",
    "change_pct",
    "baseband_uv_per_v",
    "window_ms",
)


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def command_of(folder):
    # the make target writes each signoff call beside its output folder, which signoff empties
    words = read_text(f"{folder}.command").split()
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise MeasureError(f"{folder}.command does not hold a signoff sim call")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    return " ".join(words), words[2], benches


def config_files(path):
    # a configuration and every file that it includes, each parsed
    pending = [Path(path)]
    while pending:
        current = pending.pop(0)
        try:
            data = tomllib.loads(read_text(current))
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"cannot parse {current}: {error}") from None
        include = data.get("include", [])
        pending += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        yield data


def config_rows(path):
    # rows of a configuration and of every file that it includes, by the text that signoff prints
    rows = {}
    for data in config_files(path):
        for row in data.get("spec", []):
            rows[row.get("about", row["name"])] = row
    return rows


def read_summary(folder):
    path = Path(folder) / "spec" / "table.md"
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if not cells or cells[0] != TABLE_HEADER:
        raise MeasureError(f"{path} does not start with the header '{' | '.join(TABLE_HEADER)}'")
    summary = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER):
            raise MeasureError(f"{path} line {number} has {len(row)} cells, the header names {len(TABLE_HEADER)}")
        summary.append(dict(zip(TABLE_HEADER, row)))
    if not summary:
        raise MeasureError(f"{path} holds no row")
    return summary


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    values = {}
    try:
        with open(path, newline="") as handle:
            for number, record in enumerate(csv.DictReader(handle), start=2):
                try:
                    value = float(record["value"])
                except (KeyError, TypeError, ValueError):
                    raise MeasureError(f"{path} line {number} has no number in its value column") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path} line {number}: {record['row']} is {value}")
                values.setdefault(record["row"], []).append((record["where"], value))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return values


def judged_rows(folder, config):
    known = config_rows(config)
    values = read_values(folder)
    rows = []
    for line in read_summary(folder):
        if line["Row"] not in known:
            raise MeasureError(f"{folder}: no row of {config} reads '{line['Row']}'")
        row = known[line["Row"]]
        rows.append(
            {
                "name": row["name"],
                "figure": row["figure"],
                "min": row.get("min"),
                "max": row.get("max"),
                "unit": row.get("unit", line["Unit"]),
                "limit": line["Limit"],
                "status": line["Status"],
                "values": values.get(row["name"], []),
                "sampled": "samples" in row,
            }
        )
    return rows


def bench_runs(folder, benches):
    runs = []
    for bench in benches:
        found = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
        if not found:
            raise MeasureError(f"{folder} holds no run of bench {bench}")
        runs += found
    return runs


def check_runs(runs):
    # every run must have solved a true operating point, and must hold the extracted core
    fallen = [str(run) for run in runs if FALLBACK in read_text(run / "run.log")]
    for run in runs:
        cells = set(re.findall(r"^\* (\w+), extracted by", read_text(run / "cells.spice"), re.MULTILINE))
        missing = [cell for cell in EXTRACTED if cell not in cells]
        if missing:
            raise MeasureError(f"{run} simulates {' and '.join(missing)} from the schematic, not the extraction")
    return fallen


def conditions(run):
    deck = read_text(Path(run) / "run.sp")
    found = [
        re.search(pattern, deck, re.MULTILINE)
        for pattern in (
            r"cornerMOShv\.lib\s+mos_([a-z]+)",
            r"cornerRES\.lib\s+res_([a-z]+)",
            r"cornerCAP\.lib\s+cap_([a-z]+)",
            r"^\.param\s+vdd\s*=\s*(\S+)",
            r"^\.temp\s+(\S+)",
        )
    ]
    if not all(found):
        raise MeasureError(f"{run}/run.sp does not name the process, passives, supply and temperature")
    process, resistors, capacitors, supply, temperature = (match.group(1) for match in found)
    return {
        "process": process,
        "passives": resistors if resistors == capacitors else f"res {resistors}, cap {capacitors}",
        "vdd": float(supply),
        "temp": float(temperature),
    }


def shared_conditions(runs):
    found = [conditions(run) for run in runs]
    if any(state != found[0] for state in found[1:]):
        raise MeasureError(f"the bench runs under {Path(runs[0]).parents[2]} differ in process, supply or temperature")
    return found[0]


def short_status(status):
    for word in ("met", "missed"):
        if status.startswith(word):
            return word
    return status


def printed(folder):
    # each bench's figures as the call prints them ("gain ss_cold: err_pct=0.689, fp_khz=0.0114"),
    # for rows that signoff leaves unjudged
    figures = {}
    for line in read_text(f"{folder}.log").splitlines():
        match = re.fullmatch(r"(\w+) [^:]*: (.*)", line.strip())
        if not match or match.group(1) == "row":
            continue
        for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)(?:,|$)", match.group(2)):
            figures[f"{match.group(1)}.{name}"] = float(value)
    return figures


def number(value):
    return f"{value:.4g}"


def plain(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def reasons(folder, names):
    # signoff's own words for a row that it did not judge met, from the call's printed output
    text = read_text(f"{folder}.log")
    found = {}
    for name in names:
        match = re.search(rf"^row {re.escape(name)}, (.*)$", text, re.MULTILINE)
        if match:
            found[name] = match.group(1)
    return found


def headroom(folder):
    # the op post writes its device table beside the run, ending with the worst judged device; a
    # failed op run leaves none, and its row then shows as not measured
    reports = sorted((Path(folder) / "spec" / "op").glob("*/op_table.txt"))
    if not reports:
        return None
    match = re.search(r"^worst judged margin (\S+) mV at (\S+)$", read_text(reports[0]), re.MULTILINE)
    if not match:
        raise MeasureError(f"{reports[0]} does not name the worst judged device")
    return f"worst judged margin as {match.group(1)} mV at ``{match.group(2)}``"


def common_words(commands):
    words = [command.split() for command in commands]
    shared = []
    for group in zip(*words):
        if len(set(group)) != 1 or group[0].startswith("--"):
            break
        shared.append(group[0])
    return shared


def run_options(command, shared):
    words = command.split()[len(shared) :]
    kept = []
    skip = False
    for word in words:
        if skip:
            skip = False
            continue
        if word in ("--out", "-j"):
            skip = True
            continue
        kept.append(word)
    return " ".join(kept)


def run_record(folder):
    """What every record page takes from one signoff sim call's output folder."""
    command, config, benches = command_of(folder)
    bench_folders = bench_runs(folder, benches)
    rows = judged_rows(folder, config)
    return benches, {
        "command": command,
        "conditions": shared_conditions(bench_folders),
        "runs": len(bench_folders),
        "fallen": check_runs(bench_folders),
        "rows": rows,
        "reasons": reasons(folder, [row["name"] for row in rows if not row["status"].startswith("met")]),
    }


def crossings_page(runs, target):
    results = {}
    failures = {}
    for name, folder in runs:
        try:
            benches, record = run_record(folder)
            record["headroom"] = headroom(folder) if "op" in benches else None
            record["printed"] = printed(folder)
            results[name] = record
        except MeasureError as error:
            failures[name] = str(error)

    shared = common_words([result["command"] for result in results.values()])
    lines = [
        "Crossings",
        "=========",
        "",
        f"This page is generated by ``{target}``, which runs the shortest benches of every block at the",
        "crossings of the supply, temperature and process ranges with ``signoff sim``, and then",
        "``python3 -m measure.records crossings``. Edit neither the tables nor the text by hand. Every",
        "figure comes from the schematic with the extracted ota_pair and cfb_array (``make layout``).",
        "",
        "The four corners of the specification pair slow transistors with slow passives and fast with",
        "fast, each at one supply. The crossings below are slow and cold (the ss_cold corner itself),",
        "fast and hot at the low supply, fast and cold at the high supply, slow and hot at the high",
        "supply, and transistors against passives of the opposite corner at both temperatures and both",
        "supplies.",
        "The passives are the kit's wcs (high resistance and capacitance) or bcs (low) sections. Their",
        "corners are set in ``signoff/records/crossings.toml``, which repeats the cells, benches and",
        "project rows of ``signoff/laggyrofront.toml`` and is kept out of ``make test``. A figure that",
        "signoff does not judge (not measured) is given as the bench printed it.",
        "",
        "Benches",
        "-------",
        "",
        simple_table(
            ["Bench", "What it stands for"],
            [
                ["startup", "start-up of cgm_ref, the output common mode, input settling and the settle release of prbias and pseudo_r"],
                ["op", "saturation margin of the OTA, bias and CMFB devices (the headroom row)"],
                ["gain", "charge gain and the feedback pole window of 4 to 40 Hz, so pseudo_r between 4 and 40 Gohm"],
                ["dmloop", "stability of the differential loop"],
                ["cmloop", "stability of the common-mode loop"],
                ["noise", "input-referred noise of the OTA at 31.8 kHz"],
            ],
        ),
        "",
        "Runs",
        "----",
        "",
    ]
    lines += [
        "Each run is the call below with the options in the table and an output folder of its own under",
        "``build/crossings``. A run is met when every row is met and no bench log holds",
        f"``{FALLBACK}``, which would mean that ngspice lost the operating point.",
        "",
        "::",
        "",
        f"    {' '.join(shared)}",
        "",
    ]

    summary = []
    for name, result in results.items():
        state = result["conditions"]
        missed = [row["name"] for row in result["rows"] if not row["status"].startswith("met")]
        status = "met" if not missed and not result["fallen"] else "missed"
        summary.append(
            [
                name,
                state["process"],
                state["passives"],
                f"{state['vdd']:g}",
                f"{state['temp']:g}",
                f"``{run_options(result['command'], shared)}``",
                str(len(result["rows"]) - len(missed)),
                str(len(missed)),
                str(len(result["fallen"])),
                status,
            ]
        )
    for name in failures:
        summary.append([name, "", "", "", "", "", "", "", "", "no figure"])
    lines += [
        simple_table(
            ["Run", "Process", "Passives", "VDD (V)", "Temp (C)", "Options", "Rows met", "Rows not met", "Transient op", "Status"],
            summary,
        ),
        "",
    ]
    if failures:
        lines += ["These runs gave no figure, and the make target fails:", ""]
        lines += [f"- {name}: {reason}" for name, reason in failures.items()]
        lines += [""]

    for name, result in results.items():
        state = result["conditions"]
        title = f"{name}: {state['process']} with {state['passives']} passives, {state['vdd']:g} V, {state['temp']:g} C"
        lines += [title, "-" * len(title), ""]
        table = []
        for row in result["rows"]:
            if row["values"]:
                value = number(row["values"][0][1])
            else:
                value = number(result["printed"][row["figure"]]) if row["figure"] in result["printed"] else ""
            table.append([row["name"], row["figure"], row["limit"], value, row["unit"], short_status(row["status"])])
        lines += [simple_table(["Row", "Figure", "Limit", "Value", "Unit", "Status"], table), ""]
        if result["headroom"]:
            lines += [f"The op bench's own report gives the {result['headroom']}.", ""]
        for row_name, reason in result["reasons"].items():
            lines += [f"signoff on {row_name}: {reason}", ""]
        for run in result["fallen"]:
            lines += [f"The operating point fell back to a transient one in ``{run}``.", ""]
    failed = bool(failures) or any(line[-1] != "met" for line in summary)
    return "\n".join(lines), failures, failed


def sample_figures(folder, figure):
    # each sample's figure as its run printed it, for a row that signoff leaves without values
    # because some of its runs failed; a run whose post failed, or whose operating point fell back
    # to a transient one, is left out, since its deck may have printed a figure all the same
    bench, name = figure.split(".", 1)
    values = []
    for run in sorted((Path(folder) / "spec" / bench).glob("*_sample_*")):
        post_log = run / "post.log"
        if not post_log.exists() or re.search(r"^measure\.\w+: ", read_text(post_log), re.MULTILINE):
            continue
        if (run / "run.log").exists() and FALLBACK in read_text(run / "run.log"):
            continue
        for log in ("post.log", "run.log"):
            path = run / log
            if not path.exists():
                continue
            found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path), re.MULTILINE)
            if found:
                try:
                    values.append((run.name.replace("_sample_", " sample "), float(found[-1])))
                except ValueError:
                    raise MeasureError(f"{path}: {name} is '{found[-1]}', not a number") from None
                break
    return values


def worst_and_best(row, values):
    if row["min"] is not None and row["max"] is not None:
        margins = [min(value / row["min"], row["max"] / value) if value > 0 else -math.inf for value in values]
        order = sorted(range(len(values)), key=lambda index: margins[index])
        return values[order[0]], values[order[-1]]
    if row["max"] is not None:
        return max(values), min(values)
    return min(values), max(values)


def spread(values):
    if len(values) < 2:
        return None
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def mismatch_page(runs, target):
    runs_by_name = dict(runs)
    results = {}
    failures = {}
    for name, folder in runs:
        try:
            results[name] = run_record(folder)[1]
        except MeasureError as error:
            failures[name] = str(error)

    lines = [
        "Mismatch records",
        "================",
        "",
        f"This page is generated by ``{target}``, which runs fixed-seed mismatch samples of the cmrr,",
        "psrr and gain benches with ``signoff sim`` at the corners below, and then",
        "``python3 -m measure.records mismatch``. Edit neither the tables nor the text by hand. Every",
        "figure comes from the schematic with the extracted ota_pair and cfb_array (``make layout``).",
        "",
        "The sign-off run takes the cmrr and psrr samples at tt. These records repeat them at ss_hot and",
        "ff_hot, and take the gain bench's samples at ss_cold and ff_hot, the two ends of the feedback",
        "pole window. The gain and window rows with samples are set in ``signoff/records/mismatch.toml``,",
        "because the sign-off configuration holds them at the nominal device only. The worst sample is",
        "the one nearest the limit, and for the window the one nearest either bound by ratio. The spread",
        "is the standard deviation over the samples. Rows without samples hold the nominal device, as the",
        "sign-off configuration judges them. Where a run of a row failed, signoff gives the row no value,",
        "and the table takes the figures that the remaining runs printed (marked printed), which signoff",
        "has not judged; a run whose post failed is not among them.",
        "",
        "Figures",
        "-------",
        "",
    ]
    table = []
    for name, result in results.items():
        for row in result["rows"]:
            located = row["values"]
            count = str(len(located)) if row["sampled"] else "nominal"
            if not located and row["sampled"]:
                located = sample_figures(runs_by_name[name], row["figure"])
                count = f"{len(located)} printed"
            limit = f"{row['limit']} {row['unit']}"
            if not located:
                table.append([row["name"], name, limit, "", "", "", "", "0", short_status(row["status"])])
                continue
            values = [value for _, value in located]
            worst, best = worst_and_best(row, values)
            where = next(place for place, value in located if value == worst)
            deviation = spread(values) if row["sampled"] else None
            table.append(
                [
                    row["name"],
                    name,
                    limit,
                    number(worst),
                    where,
                    number(best) if row["sampled"] else "",
                    number(deviation) if deviation is not None else "",
                    count,
                    short_status(row["status"]),
                ]
            )
    for name in failures:
        table.append(["", name, "", "", "", "", "", "", "no figure"])
    header = ["Row", "Run", "Limit", "Worst", "Worst at", "Best", "Spread", "Samples", "Status"]
    lines += [simple_table(header, table), ""]
    if failures:
        lines += ["These runs gave no figure, and the make target fails:", ""]
        lines += [f"- {name}: {reason}" for name, reason in failures.items()]
        lines += [""]
    for name, result in results.items():
        for row_name, reason in result["reasons"].items():
            lines += [f"signoff on {row_name} in {name}: {reason}", ""]
        for run in result["fallen"]:
            lines += [f"The operating point fell back to a transient one in ``{run}``.", ""]

    lines += ["Runs", "----", "", "Each run is one call, with its own output folder under ``build/mismatch``.", ""]
    rows = []
    for name, result in results.items():
        rows.append([name, f"``{result['command']}``", str(result["runs"]), str(len(result["fallen"]))])
    lines += [simple_table(["Run", "Command", "Bench runs", "Transient op"], rows), ""]
    failed = bool(failures) or any(
        result["fallen"] or any(not row["status"].startswith("met") for row in result["rows"]) for result in results.values()
    )
    return "\n".join(lines), failures, failed


def run_length(run):
    # the last transient of the deck, after the power-up one that seeds the operating point
    found = re.findall(r"^tran\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)", read_text(Path(run) / "run.sp"), re.MULTILINE)
    if not found:
        raise MeasureError(f"{run}/run.sp holds no transient with a largest step")
    _, stop, largest = found[-1]
    return f"for {seconds(stop) * 1e3:g} ms at a largest step of {seconds(largest) * 1e6:g} us"


def seconds(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(m|u|n)?s?", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a time")
    return float(match.group(1)) * {None: 1, "m": 1e-3, "u": 1e-6, "n": 1e-9}[match.group(2)]


def sideband_page(runs, target):
    results = {}
    failures = {}
    for name, folder in runs:
        try:
            command, _, benches = command_of(folder)
            bench_folders = bench_runs(folder, benches)
            fallen = check_runs(bench_folders)
            words = command.split()
            corners = words[words.index("--corner") + 1].split(",") if "--corner" in words else []
            bench_folders.sort(key=lambda run: corners.index(run.name) if run.name in corners else len(corners))
            figures = []
            for run in bench_folders:
                values = read_printed(run / "post.log", SIDEBAND_FIGURES)
                figures.append((conditions(run), run.name, values))
            results[name] = {"command": command, "fallen": fallen, "figures": figures, "length": run_length(bench_folders[0])}
        except MeasureError as error:
            failures[name] = str(error)

    lengths = {result["length"] for result in results.values()}
    length = lengths.pop() if len(lengths) == 1 else "with the run lengths of each deck"

    lines = [
        "Supply-tone sidebands",
        "=====================",
        "",
        f"This page is generated by ``{target}``, which runs ``benches/records/sideband.spice`` with",
        "``signoff sim`` and then ``python3 -m measure.records sideband``. Edit neither the tables nor the",
        "text by hand. Every figure comes from the schematic with the extracted ota_pair and cfb_array",
        "(``make layout``).",
        "",
        "A supply tone that reaches VTUNE moves the conductance of both pseudo-resistors. Under signal",
        "the two sides carry different voltages, so the tone is mixed into differential sidebands beside",
        "the carrier, which neither ``.noise`` nor the AC psrr bench can see (design review, DR11). The",
        "bench runs the whole circuit in transient as the tran bench does, from the same power-up seed,",
        "with the full sensor signal (20 fC of Coriolis and 100 fC of quadrature charge, 2 V of drive)",
        f"and a tone at {TONE:g} Hz on the supply (the Tone column), {length}.",
        "",
        f"The post drops the first {SETTLE * 1e3:g} ms and fits the differential output over the whole pairs of 100 Hz",
        "periods that follow. The fit holds the carrier, the components 50, 100 and 150 Hz to either",
        "side of it, the tone and its harmonics at baseband, the carrier's harmonics and a slow trend.",
        "A plain Fourier sum over the same window is not enough, because 31.8 kHz is no whole multiple",
        "of 100 Hz, so the carrier's negative-frequency image and the slow dc drift would leak into the",
        "sideband bins. Every component is given per volt of the tone measured at VDD.",
        "",
        "The components at 50 and 150 Hz from the carrier hold no product of the tone. The largest of",
        "them is the floor of the measurement, and a sideband near the floor is not resolved. The",
        "change is the largest difference between the sidebands of the two halves of the window, against",
        "the sideband of the whole window, and shows how far the circuit is from a steady state.",
        "The component at 100 Hz is the tone that reaches the differential output directly.",
        "",
        "Figures",
        "-------",
        "",
    ]
    table = []
    for name, result in results.items():
        for state, corner, values in result["figures"]:
            table.append(
                [
                    corner,
                    state["process"],
                    f"{state['vdd']:g}",
                    f"{state['temp']:g}",
                    f"{values['carrier_mv']:.4g}",
                    f"{values['tone_mv']:.4g}",
                    f"{values['lower_uv_per_v']:.3g}",
                    f"{values['upper_uv_per_v']:.3g}",
                    f"{values['floor_uv_per_v']:.3g}",
                    f"{values['change_pct']:.3g}",
                    plain(values["baseband_uv_per_v"]),
                    f"{values['window_ms']:g}",
                ]
            )
    for name in failures:
        table.append([name, "", "", "", "", "", "", "", "", "", "", "no figure"])
    lines += [
        simple_table(
            [
                "Corner",
                "Process",
                "VDD (V)",
                "Temp (C)",
                "Carrier (mV)",
                "Tone (mV)",
                "Lower (uV/V)",
                "Upper (uV/V)",
                "Floor (uV/V)",
                "Change (%)",
                "At 100 Hz (uV/V)",
                "Window (ms)",
            ],
            table,
        ),
        "",
        "The psrr row of the specification allows 5 mV of differential output per volt of supply ripple",
        "at the carrier, which is 5000 uV/V in the units of this table.",
        "",
    ]
    if failures:
        lines += ["These runs gave no figure, and the make target fails:", ""]
        lines += [f"- {name}: {reason}" for name, reason in failures.items()]
        lines += [""]
    for result in results.values():
        for run in result["fallen"]:
            lines += [f"The operating point fell back to a transient one in ``{run}``.", ""]
    lines += ["Runs", "----", "", "The figures come from this call, with one run at each corner:", ""]
    for result in results.values():
        lines += ["::", "", f"    {result['command']}", ""]
    failed = bool(failures) or any(result["fallen"] for result in results.values())
    return "\n".join(lines), failures, failed


PAGES = {"crossings": crossings_page, "mismatch": mismatch_page, "sideband": sideband_page}


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 -m measure.records", description="Record pages from signoff sim runs")
    arguments.add_argument("page", choices=sorted(PAGES), help="which page")
    arguments.add_argument("output", help="the page to write")
    arguments.add_argument("target", help="the make target that runs the calls")
    arguments.add_argument("runs", nargs="+", metavar="NAME=FOLDER", help="an output folder of one signoff sim call and its name")
    options = arguments.parse_args(argv)

    runs = named_runs("records", options.runs)
    try:
        text, failures, failed = PAGES[options.page](runs, options.target)
    except MeasureError as error:
        print(f"measure.records: {error}", file=sys.stderr)
        sys.exit(1)
    Path(options.output).write_text(text)
    for name, reason in failures.items():
        print(f"measure.records: {name}: {reason}", file=sys.stderr)
    if failed:
        print(f"measure.records: {options.output} records a run that is not met", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
