import argparse
import csv
import io
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import numpy as np
from matplotlib import pyplot
from matplotlib.lines import Line2D
from matplotlib.ticker import EngFormatter, FixedLocator, FuncFormatter, LogLocator, NullFormatter
from PIL import Image

from measure import MeasureError
from measure.loop import check_probe, return_ratio
from measure.post import F0
from measure.record_table import COMPLETED
from measure.records import config_files, read_text
from measure.state import FALLBACK, check_state, read_state
from measure.wrdata import read, scale

PLOTS = ("gain", "noise", "cmrr", "startup", "loops", "electrodes")
TYPICAL = "tt"
TIMESTEP = "timestep too small"
SIZE = (8, 5)
DPI = 100

GAIN_BAND = (1.0, 10e6)
NOISE_BAND = (1e3, 100e3)
NOISE_HEADER = ["frequency_hz", "model_total_ac", "spice_total_ac", "model_amp_ac", "spice_amp_ac"]
STARTUP_COLUMNS = ["time", "vres", "iref", "vcm", "vdd", "vd", "sp", "sn", "settle"]
LOOP_COLUMNS = ["frequency", "vx1", "vo1", "vx2", "vo2", "it2"]
# the state of the operating point, and the state after each of two ac analyses
LOOP_STATES = ("state.txt", "state_ac1.txt", "state_ac2.txt")
ELECTRODES_BENCH = "electrodes"
ELECTRODES_COLUMNS = ["bench", "corner", "mismatch", "cmrr_c0_db", "prediction_db", "dc0_pct", "result"]

# V/C to mV/fC
MV_PER_FC = 1e-12


def configuration(path):
    # corners and rows of a configuration and of the files that it includes
    corners, rows = [], {}
    for data in config_files(path):
        corners += data.get("corner", [])
        rows.update({row["name"]: row for row in data.get("spec", []) if "name" in row})
    if not corners:
        raise MeasureError(f"{path} and its includes name no corner")
    return corners, rows


def corner_label(corner):
    if "vdd" not in corner or "temp" not in corner:
        return corner["name"]
    return f"{corner['name']}, {corner['vdd']:.1f} V, {corner['temp']:g} °C"


def checked_run(folder, states):
    # a run whose log, post or operating point shows a failure is never drawn
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    log = read_text(folder / "run.log")
    for sign in (FALLBACK, TIMESTEP):
        if sign in log:
            raise MeasureError(f"{folder}/run.log reports '{sign}'")
    failure = re.search(r"^measure\.\w+: .*$", read_text(folder / "post.log"), re.MULTILINE)
    if failure:
        raise MeasureError(f"{folder}/post.log: {failure.group(0)}")
    for path in (folder / name for name in states):
        values = read_state(path)
        try:
            check_state(values)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return folder


def band(frequency, limits, name):
    low, high = limits
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{name} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not {low:.3g} to {high:.3g} Hz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def read_gain(folder):
    run = checked_run(folder, ("state.txt", "state_ac.txt"))
    path = run / "gain.txt"
    data = read(path, ["frequency", "vd", "qdm", "cfb"])
    frequency = scale(data["frequency"], f"{path} frequency")
    if np.any(np.abs(data["qdm"]) == 0):
        raise MeasureError(f"{path}: qdm is zero at some frequency")
    keep = band(frequency, GAIN_BAND, str(path))
    return frequency[keep], np.abs(data["vd"][keep]) / np.abs(data["qdm"][keep]) * MV_PER_FC


def read_noise(path):
    # the model bench's table: the five noise columns first, its block figures after them
    lines = read_text(path).splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header = [cell.strip() for cell in numbered[0][1].split(",")]
    if header[: len(NOISE_HEADER)] != NOISE_HEADER:
        raise MeasureError(f"{path} does not start with the header {','.join(NOISE_HEADER)}")

    rows = []
    for number, line in numbered[1:]:
        cells = line.split(",")
        if len(cells) != len(header):
            raise MeasureError(f"{path} line {number} has {len(cells)} fields, the header names {len(header)}")
        try:
            values = [float(cell) for cell in cells[: len(NOISE_HEADER)]]
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number") from None
        for name, value in zip(NOISE_HEADER, values):
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"{path} line {number}: {name} is {value}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} has a header and no data rows")

    table = np.array(rows)
    frequency = scale(table[:, 0], f"{path} frequency")
    band(frequency, NOISE_BAND, str(path))
    # the points just outside the band carry the lines to the axes' edges, which clip them
    return {name: table[:, index] for index, name in enumerate(NOISE_HEADER)}


def read_samples(run, row, corner, count):
    path = Path(run) / "spec" / "values.csv"
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in ("row", "where", "value") if name not in (reader.fieldnames or [])]
            if missing:
                raise MeasureError(f"{path} lacks column {', '.join(missing)}")
            for number, record in enumerate(reader, start=2):
                if record["row"] != row:
                    continue
                match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", record["where"] or "")
                if not match:
                    continue
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise MeasureError(f"{path} line {number} has no number in its value column") from None
                if not math.isfinite(value):
                    raise MeasureError(f"{path} line {number}: {row} is {value}")
                sample = int(match.group(1))
                if sample in found:
                    raise MeasureError(f"{path} line {number}: {row} of {corner} sample {sample} appears twice")
                found[sample] = value
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    expected = set(range(1, count + 1))
    if set(found) != expected:
        absent = sorted(expected - set(found))
        raise MeasureError(f"{path} holds {len(found)} {row} values of {corner} samples, not {count}"
                           + (f" (sample {absent[0]} is absent)" if absent else ""))
    return found


def read_electrodes(folder):
    """Each corner's mismatch in percent, rejection and prediction, from the record's runs.csv."""
    path = Path(folder) / "runs.csv"
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [name for name in ELECTRODES_COLUMNS if name not in (reader.fieldnames or [])]
            if missing:
                raise MeasureError(f"{path} lacks column {', '.join(missing)}")
            for number, record in enumerate(reader, start=2):
                if record["bench"] != ELECTRODES_BENCH:
                    continue
                where = f"{path} line {number}"
                label = f"{record['corner']} mismatch={record['mismatch']}"
                if record["result"] != COMPLETED:
                    raise MeasureError(f"{where}: the run at {label} failed: {record['result']}")
                try:
                    mismatch, rejection, measured = (float(record[name]) for name in ("mismatch", "cmrr_c0_db", "dc0_pct"))
                    prediction = float(record["prediction_db"]) if record["prediction_db"] else math.inf
                except ValueError:
                    raise MeasureError(f"{where} holds a figure that is not a number") from None
                finite = all(math.isfinite(value) for value in (mismatch, rejection, measured)) and not math.isnan(prediction)
                if not finite or mismatch < 0:
                    raise MeasureError(f"{where} holds a negative mismatch or a figure that is not finite")
                # the deck's own capacitance difference, so a sweep that did not reach the sensor fails
                if abs(measured - mismatch) > 1e-6 * max(1.0, mismatch):
                    raise MeasureError(f"{where}: the sensor's mismatch is {measured:g} %, not the swept {mismatch:g} %")
                if (mismatch == 0) != math.isinf(prediction):
                    raise MeasureError(f"{where}: a prediction must be printed at every mismatch but 0, and only there is none")
                runs = found.setdefault(record["corner"], {})
                if mismatch in runs:
                    raise MeasureError(f"{where}: {label} appears twice")
                runs[mismatch] = (rejection, prediction)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if not found:
        raise MeasureError(f"{path} holds no {ELECTRODES_BENCH} run")
    curves = {}
    for corner, runs in found.items():
        if not any(mismatch > 0 for mismatch in runs):
            raise MeasureError(f"{path}: {corner} has no run with mismatched electrodes")
        mismatch = np.array(sorted(runs))
        rejection, prediction = (np.array([runs[value][index] for value in mismatch]) for index in (0, 1))
        curves[corner] = (mismatch, rejection, prediction)
    return curves


def read_startup(folder):
    run = checked_run(folder, ("state.txt",))
    path = run / "startup.txt"
    data = read(path, STARTUP_COLUMNS)
    scale(data["time"], f"{path} time", strict=False)
    return data


def read_loop(folder):
    run = checked_run(folder, LOOP_STATES)
    path = run / "loop.txt"
    data = read(path, LOOP_COLUMNS)
    frequency = scale(data["frequency"], f"{path} frequency")
    try:
        check_probe(data["vx1"], data["vo1"], data["vx2"], data["vo2"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = return_ratio(data["vx1"], data["vo1"], data["it2"])
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasureError(f"{path}: the return ratio is zero or infinite at some frequency")
    return frequency, loop_gain


def corner_runs(run, bench, corners):
    return [(corner, Path(run) / "spec" / bench / corner["name"]) for corner in corners]


def colors(corners):
    return {corner["name"]: f"C{index}" for index, corner in enumerate(corners)}


def save(figure, path):
    # reduced to 256 colors, because the antialiased lines of a full-color image pass 100 kB, and written
    # under another name first, so that an old plot is never left half overwritten
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    buffer.seek(0)
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    Image.open(buffer).convert("RGB").quantize(256).save(partial, format="png", optimize=True)
    os.replace(partial, path)


def frequency_axis(axes, span, every=1):
    axes.set_xscale("log")
    axes.set_xlim(*span)
    decades = np.arange(math.ceil(np.log10(span[0]) - 1e-9), math.floor(np.log10(span[1]) + 1e-9) + 1)
    axes.xaxis.set_major_locator(FixedLocator(10.0 ** decades[::every]))
    axes.xaxis.set_minor_locator(LogLocator(base=10, subs=(1.0,) if every > 1 else "auto"))
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.grid(True, which="major", alpha=0.4)
    axes.grid(True, which="minor", alpha=0.15)


def level_axis(axes):
    # printed plainly, and more ticks a decade when the span is short
    axes.set_yscale("log")
    low, high = axes.get_ylim()
    subs = (1, 2, 5) if high / low > 10 else (1, 1.5, 2, 3, 4, 5, 6, 8)
    axes.yaxis.set_major_locator(LogLocator(base=10, subs=subs))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.yaxis.set_minor_formatter(NullFormatter())


def draw_gain(curves, corners, path):
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    color = colors(corners)
    # the slow corners lie almost on each other, so every other corner is dashed
    for index, (corner, (frequency, gain)) in enumerate(curves):
        axes.plot(frequency, gain, color=color[corner["name"]], linestyle="--" if index % 2 else "-",
                  label=corner_label(corner))
    axes.axvline(F0, color="0.3", linestyle=":", linewidth=1)
    axes.annotate(f"carrier {F0 / 1e3:.2f} kHz", (F0, 0.03), xycoords=("data", "axes fraction"),
                  xytext=(4, 0), textcoords="offset points", color="0.3")
    level_axis(axes)
    frequency_axis(axes, GAIN_BAND)
    axes.set_xlabel("frequency")
    axes.set_ylabel("charge gain |V(OUTP) − V(OUTN)| / |q_SP − q_SN| (mV/fC)")
    axes.legend(loc="lower center")
    save(figure, path)


def draw_noise(curves, corners, path):
    figure, panels = pyplot.subplots(1, 2, figsize=SIZE, sharey=True, layout="constrained")
    color = colors(corners)
    kinds = (("total", "total_ac"), ("motional resistance noiseless", "amp_ac"))
    for axes, (title, suffix) in zip(panels, kinds):
        for corner, data in curves:
            axes.plot(data["frequency_hz"], data[f"spice_{suffix}"], color=color[corner["name"]])
            axes.plot(data["frequency_hz"], data[f"model_{suffix}"], color=color[corner["name"]], linestyle="--")
        level_axis(axes)
        frequency_axis(axes, NOISE_BAND)
        axes.set_xlabel("frequency")
        axes.set_title(title, fontsize="medium")
    panels[0].set_ylabel("differential charge noise (aC/√Hz)")

    handles = [Line2D([], [], color=color[corner["name"]], label=corner_label(corner)) for corner, _ in curves]
    handles += [Line2D([], [], color="black", label="transistors"),
                Line2D([], [], color="black", linestyle="--", label="model")]
    panels[1].legend(handles=handles, fontsize="small")
    save(figure, path)


def ranked(samples):
    # sample numbers from the worst figure up
    return sorted(samples, key=samples.get)


def draw_cmrr(samples, corner, limit, path):
    order = ranked(samples)
    values = [samples[sample] for sample in order]
    rank = np.arange(1, len(order) + 1)

    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    axes.plot(rank, values, "o", color="C0", label=f"{corner_label(corner)}, {len(order)} mismatch samples")
    axes.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} dB")
    axes.annotate(f"sample {order[0]}", (rank[0], values[0]), xytext=(8, -4), textcoords="offset points")
    axes.set_xlim(0, len(order) + 1)
    axes.set_ylim(min(limit, values[0]) - 10, max(values) + 5)
    axes.set_xlabel("sample, in order of cmrr")
    axes.set_ylabel("cmrr (dB)")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower right")
    save(figure, path)


def draw_electrodes(curves, corners, limit, path):
    color = colors(corners)
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    for corner, (mismatch, rejection, prediction) in curves:
        shown = np.isfinite(prediction)
        axes.plot(mismatch, rejection, "o-", color=color[corner["name"]])
        axes.plot(mismatch[shown], prediction[shown], "x--", color=color[corner["name"]])
    axes.axhline(limit, color="0.3", linestyle=":")
    axes.xaxis.set_major_locator(FixedLocator(sorted({value for _, (mismatch, _, _) in curves for value in mismatch})))
    axes.set_xlabel("electrode mismatch ΔC0, SN above SP (% of C0 = 1 pF)")
    axes.set_ylabel("common-mode charge rejection (dB)")
    axes.grid(True, alpha=0.4)

    handles = [Line2D([], [], color=color[corner["name"]], label=corner_label(corner)) for corner, _ in curves]
    handles += [Line2D([], [], color="black", marker="o", label="simulated"),
                Line2D([], [], color="black", marker="x", linestyle="--", label="prediction C_icm(1+T_icm)/ΔC0"),
                Line2D([], [], color="0.3", linestyle=":", label=f"cmrr_c0 limit {limit:g} dB")]
    axes.legend(handles=handles, loc="upper right", fontsize="small")
    save(figure, path)


def draw_startup(data, corner, path):
    time = data["time"]
    shown = time > 0
    signals = (
        ("vdd", "supply", "C0", "-"),
        ("vcm", "output common mode", "C1", "-"),
        ("sp", "input SP", "C2", "-"),
        ("sn", "input SN", "C4", "--"),
        ("settle", "settle", "C3", "-"),
    )
    figure, axes = pyplot.subplots(figsize=SIZE, layout="constrained")
    for name, label, color, style in signals:
        axes.plot(time[shown], data[name][shown], color=color, linestyle=style, label=label)
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(EngFormatter(unit="s"))
    axes.set_xlim(max(time[shown][0], 1e-7), time[-1])
    axes.set_xlabel("time")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, which="major", alpha=0.4)
    axes.legend(title=corner_label(corner), loc="upper left")
    save(figure, path)


def draw_loops(loops, corners, path):
    figure, panels = pyplot.subplots(2, 2, figsize=SIZE, sharex=True, layout="constrained")
    color = colors(corners)
    for column, (title, curves) in enumerate(loops):
        magnitude, phase = panels[0, column], panels[1, column]
        for corner, (frequency, loop_gain) in curves:
            typical = corner["name"] == TYPICAL
            style = dict(color=color[corner["name"]], linewidth=1.8 if typical else 1.0,
                         alpha=1.0 if typical else 0.45, zorder=3 if typical else 2, label=corner_label(corner))
            magnitude.plot(frequency, 20 * np.log10(np.abs(loop_gain)), **style)
            phase.plot(frequency, np.degrees(np.unwrap(np.angle(loop_gain))), **style)
        magnitude.axhline(0, color="0.3", linewidth=0.8)
        phase.axhline(-180, color="0.3", linewidth=0.8)
        magnitude.set_title(title, fontsize="medium")
        sweeps = [sweep for _, (sweep, _) in curves]
        span = (min(sweep[0] for sweep in sweeps), max(sweep[-1] for sweep in sweeps))
        for axes in (magnitude, phase):
            frequency_axis(axes, span, every=2)
        phase.set_xlabel("frequency")
    panels[0, 0].set_ylabel("|T| (dB)")
    panels[1, 0].set_ylabel("phase of T (deg)")
    panels[0, 1].legend(fontsize="small")
    save(figure, path)


def prepare(name, arguments, corners, rows):
    # reads and checks every input of one plot and returns its drawing, still to be done
    out = Path(arguments.out) / f"{name}.png"
    typical = next((corner for corner in corners if corner["name"] == TYPICAL), None)
    if typical is None:
        raise MeasureError(f"{arguments.config} names no corner {TYPICAL}")

    if name == "noise":
        if not arguments.noise:
            raise MeasureError("the noise plot needs --noise")
        curves = [(corner, read_noise(Path(arguments.noise) / f"{corner['name']}.csv")) for corner in corners]
        return lambda: draw_noise(curves, corners, out)

    if name == "electrodes":
        if not arguments.electrodes:
            raise MeasureError("the electrodes plot needs --electrodes")
        row = rows.get("cmrr_c0")
        if row is None or "min" not in row:
            raise MeasureError(f"{arguments.config} has no cmrr_c0 row with a min")
        found = read_electrodes(arguments.electrodes)
        unknown = sorted(set(found) - {corner["name"] for corner in corners})
        if unknown:
            raise MeasureError(f"{arguments.electrodes} holds corner {unknown[0]}, which {arguments.config} does not name")
        curves = [(corner, found[corner["name"]]) for corner in corners if corner["name"] in found]
        return lambda: draw_electrodes(curves, corners, row["min"], out)

    if not arguments.run:
        raise MeasureError(f"the {name} plot needs --run")
    if name == "gain":
        curves = [(corner, read_gain(folder)) for corner, folder in corner_runs(arguments.run, "gain", corners)]
        return lambda: draw_gain(curves, corners, out)
    if name == "cmrr":
        row = rows.get("cmrr")
        if row is None or "min" not in row or "samples" not in row:
            raise MeasureError(f"{arguments.config} has no cmrr row with a min and a sample count")
        samples = read_samples(arguments.run, "cmrr", TYPICAL, row["samples"])
        for sample in samples:
            checked_run(Path(arguments.run) / "spec" / "cmrr" / f"{TYPICAL}_sample_{sample}", LOOP_STATES)
        return lambda: draw_cmrr(samples, typical, row["min"], out)
    if name == "startup":
        data = read_startup(Path(arguments.run) / "spec" / "startup" / TYPICAL)
        return lambda: draw_startup(data, typical, out)
    loops = [
        (title, [(corner, read_loop(folder)) for corner, folder in corner_runs(arguments.run, bench, corners)])
        for title, bench in (("differential loop", "dmloop"), ("common-mode loop", "cmloop"))
    ]
    return lambda: draw_loops(loops, corners, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plots",
                                     description="Draws the datasheet's plots from a sign-off run and two records")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)}; all when none is named")
    parser.add_argument("--run", help="sign-off run folder of the whole amplifier, for gain, cmrr, startup and loops")
    parser.add_argument("--noise", help="noise record folder with one CSV a corner, for noise")
    parser.add_argument("--electrodes", help="electrodes record folder with its runs.csv, for electrodes")
    parser.add_argument("--config", default="signoff/laggyrofront.toml", help="configuration that names the corners and limits")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]}; the plots are {', '.join(PLOTS)}")

    # every input is read before the first plot is drawn, so a failed run leaves no plot changed
    try:
        corners, rows = configuration(arguments.config)
        if not Path(arguments.out).is_dir():
            raise MeasureError(f"{arguments.out} is not a folder")
        drawings = [(name, prepare(name, arguments, corners, rows)) for name in arguments.plots or PLOTS]
    except MeasureError as error:
        print(f"measure.plots: {error}", file=sys.stderr)
        sys.exit(1)
    for name, draw in drawings:
        draw()
        print(Path(arguments.out) / f"{name}.png")


if __name__ == "__main__":
    main()
