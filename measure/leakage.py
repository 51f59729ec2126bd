import csv
import math
import os
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from measure import MeasureError
from measure.gain import gain_error_pct
from measure.post import load, parser, run
from measure.state import FALLBACK, INPUT_WINDOW, REFERENCE_WINDOW, SETTLE_RELEASED, check_log, read_state
from measure.wrdata import scale

GAIN_LIMIT = 3.0
AGREEMENT = 1e-3
ABANDONED = "timestep too small"
RESULT = "leakage.csv"
COLUMNS = ("state", "sp_mv", "sn_mv", "shift_mv", "vd_mv", "err_pct", "powerup_sp_mv", "powerup_sn_mv")
RUN_NAME = re.compile(r"(?P<corner>.+)_leak_(?P<leak>[^_]+)_polarity_(?P<polarity>[^_]+)")
POLARITIES = {1.0: "same", -1.0: "opposite"}


def offsets(values):
    # each input against the output common mode
    common = (values["outp"] + values["outn"]) / 2
    return values["sp"] - common, values["sn"] - common


def running(values):
    low, high = REFERENCE_WINDOW
    if not low <= values["vres"] <= high:
        raise MeasureError(f"the reference resistor carries {values['vres'] * 1e3:.4g} mV, so the reference is not running")
    if values["settle"] > SETTLE_RELEASED:
        raise MeasureError(f"settle is at {values['settle']:.4g} V, so the pseudo-resistors are still held low")


def check_run(folder):
    """The state of one run, or MeasureError with the reason that it has none."""
    check_log(folder / "run.log")
    if ABANDONED in (folder / "run.log").read_text(errors="replace").lower():
        raise MeasureError("ngspice abandoned a transient with 'timestep too small'")
    first = read_state(folder / "state.txt")
    again = read_state(folder / "state_ac.txt")
    running(first)
    running(again)
    moved = max(abs(a - b) for a, b in zip(offsets(first), offsets(again)))
    if moved > AGREEMENT:
        raise MeasureError(f"the operating point solved after the ac analysis moved an input by {moved * 1e3:.4g} mV, so it is another state")
    return offsets(first), first["outp"] - first["outn"]


def write_result(folder, **values):
    with open(folder / RESULT, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerow([values.get(name, "") for name in COLUMNS])


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    try:
        (sp, sn), vd = check_run(folder)
    except MeasureError as error:
        write_result(folder, state=f"no operating point: {error}")
        raise

    data = load("gain.txt", ["frequency", "vd", "qdm", "cfb"])
    error = gain_error_pct(scale(data["frequency"], "frequency"), data["vd"], data["qdm"], data["cfb"])

    # where the seeding power-up left the inputs, since the leakage moves them slowly after the release
    powerup = load("powerup.txt", ["time", "sp", "sn", "outp", "outn"])
    powerup_sp, powerup_sn = offsets({name: values[-1] for name, values in powerup.items()})

    shift = max(abs(sp), abs(sn))
    write_result(folder, state="operating point", sp_mv=f"{sp * 1e3:.6g}", sn_mv=f"{sn * 1e3:.6g}",
                 shift_mv=f"{shift * 1e3:.6g}", vd_mv=f"{vd * 1e3:.6g}", err_pct=f"{error:.6g}",
                 powerup_sp_mv=f"{powerup_sp * 1e3:.6g}", powerup_sn_mv=f"{powerup_sn * 1e3:.6g}")
    return [("sp_mv", sp * 1e3), ("sn_mv", sn * 1e3), ("shift_mv", shift * 1e3), ("vd_mv", vd * 1e3), ("err_pct", error)]


def stopped(log):
    # ngspice errors end a run before its post, so the log gives the reason
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return "no result: the run left no log"
    found = [reason for key, reason in ((FALLBACK, "a transient operating point"), (ABANDONED, "'timestep too small'"))
             if key.lower() in text.lower()]
    if found:
        return f"no operating point: ngspice stopped after {' and '.join(found)}"
    return "no result: the run stopped before its post"


def read_result(folder):
    path = folder / RESULT
    if not path.exists():
        return {"state": stopped(folder / "run.log")}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 1 or tuple(rows[0]) != COLUMNS:
        raise MeasureError(f"{path} is not one row of {', '.join(COLUMNS)}")
    return rows[0]


def tolerated(row):
    if row["state"] != "operating point":
        return False
    return float(row["shift_mv"]) <= INPUT_WINDOW * 1e3 and float(row["err_pct"]) <= GAIN_LIMIT


def collect(runs):
    if not Path(runs).is_dir():
        raise MeasureError(f"{runs} is not a folder")
    corners = {}
    for folder in sorted(path for path in Path(runs).iterdir() if path.is_dir()):
        match = RUN_NAME.fullmatch(folder.name)
        if not match:
            raise MeasureError(f"{folder.name} is not a run named CORNER_leak_VALUE_polarity_SIGN")
        try:
            leak, polarity = float(match["leak"]), float(match["polarity"])
        except ValueError:
            raise MeasureError(f"{folder.name}: leak and polarity must be plain numbers") from None
        if polarity not in POLARITIES:
            raise MeasureError(f"{folder.name}: polarity is {polarity:g}, not 1 or -1")
        row = read_result(folder) | {"leak_pa": leak * 1e12, "polarity": POLARITIES[polarity]}
        corners.setdefault(match["corner"], []).append(row)
    if not corners:
        raise MeasureError(f"{runs} holds no runs")
    return corners


def largest_tolerated(rows):
    """The largest leakage below the first one that is not tolerated, or None if the least is not."""
    largest = None
    for row in sorted(rows, key=lambda row: row["leak_pa"]):
        if not tolerated(row):
            return largest, row["leak_pa"]
        largest = row["leak_pa"]
    return largest, None


def summarize(runs, into):
    into = Path(into)
    into.mkdir(parents=True, exist_ok=True)
    lines = []
    failures = []
    with open(into / "leak_max.csv", "w", newline="") as handle:
        summary = csv.writer(handle)
        summary.writerow(["corner", "polarity", "leak_max_pa", "first_failing_pa"])
        for corner, rows in collect(runs).items():
            with open(into / f"{corner}.csv", "w", newline="") as table:
                writer = csv.writer(table)
                writer.writerow(["leak_pa", "polarity", *COLUMNS, "tolerated"])
                for row in sorted(rows, key=lambda row: (row["polarity"], row["leak_pa"])):
                    writer.writerow([f"{row['leak_pa']:.6g}", row["polarity"], *(row.get(name, "") for name in COLUMNS),
                                     "yes" if tolerated(row) else "no"])

            limits = []
            for polarity in POLARITIES.values():
                chosen = [row for row in rows if row["polarity"] == polarity]
                if not chosen:
                    failures.append(f"{corner}: no run with {polarity} polarity")
                    continue
                largest, failing = largest_tolerated(chosen)
                summary.writerow([corner, polarity, "" if largest is None else f"{largest:.6g}",
                                  "" if failing is None else f"{failing:.6g}"])
                if largest is None:
                    failures.append(f"{corner}: {polarity} polarity is not tolerated even at {failing:.6g} pA, the least leakage run")
                elif failing is None:
                    print(f"measure.leakage: {corner}: {polarity} polarity holds over the whole sweep, so {largest:.6g} pA is a lower bound",
                          file=sys.stderr)
                limits.append(largest)
            if len(limits) == len(POLARITIES) and None not in limits:
                lines.append(f"{corner}: leak_max_pa = {min(limits):.6g}")
    for line in lines:
        print(line)
    if failures:
        raise MeasureError("; ".join(failures))


def saved_runs(folder):
    """Each run's figures and its reason if it failed, from the corner tables that summarize writes."""
    signs = {word: sign for sign, word in POLARITIES.items()}
    runs = {}
    for path in sorted(Path(folder).glob("*.csv")):
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["leak_pa", "polarity", *COLUMNS, "tolerated"]:
                continue
            for number, row in enumerate(reader, start=2):
                try:
                    # in decimal, so that 0.1 pA comes back as the 1e-13 of the run's folder name
                    leak = float(Decimal(row["leak_pa"]) * Decimal("1e-12"))
                except InvalidOperation:
                    leak = None
                if row["polarity"] not in signs or leak is None or not math.isfinite(leak):
                    raise MeasureError(f"{path} line {number} names no leakage and polarity")
                changes = (("leak", leak), ("polarity", signs[row["polarity"]]))
                try:
                    figures = {name: float(row[name]) for name in COLUMNS[1:] if row[name]}
                except ValueError:
                    raise MeasureError(f"{path} line {number} has a figure that is not a number") from None
                reason = None if row["state"] == "operating point" else row["state"]
                runs[(path.stem, changes)] = (figures, reason)
    if not runs:
        raise MeasureError(f"{folder} holds no corner table of the leakage sweep")
    return runs


def main(argv=None):
    arguments = parser("leakage", "Input dc shift and charge gain under a dc leakage, for one run or, with --runs, for a sweep")
    arguments.add_argument("--runs", metavar="FOLDER", help="the bench's run folders, to summarize into --into")
    arguments.add_argument("--into", metavar="FOLDER", help="where the summary's tables go")
    arguments = arguments.parse_args(argv)
    if arguments.runs is None:
        run("leakage", measure, arguments)
        return
    if arguments.into is None:
        print("measure.leakage: --runs needs --into", file=sys.stderr)
        sys.exit(1)
    try:
        summarize(arguments.runs, arguments.into)
    except MeasureError as error:
        print(f"measure.leakage: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
