import csv
import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import OMEGA, load, parser
from measure.range import cut
from measure.state import check_state, require
from measure.tran import STEPS_PER_PERIOD, average, phasor
from measure.wrdata import read_printed, scale

AMPLITUDE_TOLERANCE = 0.01
LEVEL_TOLERANCE = 1e-3
REFERENCE_PERIODS = 8
SETTLED_PERIODS = 10
BURST_TOLERANCE = 0.02
TIMING = ("carrier_hz", "range_fc", "burst_period", "burst_length")
LEVELS = ("sp", "sn", "outp", "outn")
COLUMNS = ("time_us", "amplitude_pct", "sp_mv", "sn_mv", "outp_mv", "outn_mv")

# second state: both inputs near ground and the input pair in triode (design failures page)
GROUNDED_INPUT = 0.5
TRIODE_VSD = 0.15


def periods(time, data, start, count, frequency):
    """Amplitude of the differential output and dc of each level over each whole period from start."""
    period = 1 / frequency
    rows = []
    for index in range(count):
        begin = start + index * period
        end = begin + period
        inside = time[(time >= begin) & (time <= end)]
        if inside.size < 2 or np.max(np.diff(inside)) > (1 + 1e-6) * period / STEPS_PER_PERIOD:
            raise MeasureError(f"the time steps from {begin * 1e6:.4g} us are longer than 1/{STEPS_PER_PERIOD} of a period")
        row = {"time": begin, "amplitude": abs(phasor(*cut(time, data["outp"] - data["outn"], begin, end), frequency))}
        for name in LEVELS:
            row[name] = average(*cut(time, data[name], begin, end))
        rows.append(row)
    return rows


def reference(rows):
    # amplitude as it stood before the burst, and each level's slow trend carried on past it, since
    # the dc feedback is still settling from the operating point with a time constant of milliseconds
    middle = np.array([row["time"] for row in rows])
    trends = {name: np.polyfit(middle, [row[name] for row in rows], 1) for name in LEVELS}
    amplitude = np.mean([row["amplitude"] for row in rows])
    if amplitude <= 0:
        raise MeasureError("the differential output has no amplitude before the burst")
    return amplitude, trends


def deviations(rows, amplitude, trends):
    found = []
    for row in rows:
        entry = {"time": row["time"], "amplitude": row["amplitude"] / amplitude - 1}
        for name in LEVELS:
            entry[name] = row[name] - np.polyval(trends[name], row["time"])
        found.append(entry)
    return found


def recovered(entry):
    return abs(entry["amplitude"]) <= AMPLITUDE_TOLERANCE and all(abs(entry[name]) <= LEVEL_TOLERANCE for name in LEVELS)


def recovery_time(after, period, settled=SETTLED_PERIODS):
    """Time from the burst's end to the end of the last period that is not back within tolerance."""
    if len(after) < settled:
        raise MeasureError(f"the run holds {len(after)} periods after the burst, fewer than {settled}")
    tail = after[-settled:]
    if not all(recovered(entry) for entry in tail):
        worst = max(tail, key=lambda entry: max(abs(entry[name]) for name in LEVELS))
        levels = ", ".join(f"{name} {worst[name] * 1e3:+.3g} mV" for name in LEVELS)
        raise MeasureError(
            f"not back within {AMPLITUDE_TOLERANCE * 100:g} % and {LEVEL_TOLERANCE * 1e3:g} mV in the last {settled} periods of the run "
            f"(amplitude {worst['amplitude'] * 100:+.3g} %, {levels})"
        )
    last = max((index for index, entry in enumerate(after) if not recovered(entry)), default=-1)
    return (last + 1) * period


def end_rate(after, period, settled=SETTLED_PERIODS):
    # how fast the inputs' dc still moves over the last periods, against its trend before the burst
    tail = after[-settled:]
    if len(tail) < 2:
        raise MeasureError("too few periods after the burst for the inputs' rate at the end")
    index = np.arange(len(tail))
    level = [(entry["sp"] + entry["sn"]) / 2 for entry in tail]
    return np.polyfit(index * period, level, 1)[0]


def end_state(time, data, frequency):
    """The state over the last period: the intended one, or which wrong one, with its values."""
    stop = time[-1]
    values = {name: average(*cut(time, data[name], stop - 1 / frequency, stop)) for name in ("sp", "sn", "outp", "outn", "vres", "settle", "tail", "dp", "dn")}
    pair = min(values["tail"] - values["dp"], values["tail"] - values["dn"])
    if max(values["sp"], values["sn"]) < GROUNDED_INPUT and pair < TRIODE_VSD:
        return False, (
            f"the second state: inputs at {values['sp'] * 1e3:.4g} and {values['sn'] * 1e3:.4g} mV, "
            f"input pair at {pair * 1e3:.4g} mV source to drain"
        )
    try:
        check_state(values)
    except MeasureError as error:
        return False, (
            f"a wrong state: {error}; inputs at {values['sp']:.4g} and {values['sn']:.4g} V, outputs at "
            f"{values['outp']:.4g} and {values['outn']:.4g} V, input pair at {pair * 1e3:.4g} mV source to drain"
        )
    return True, f"the intended state: inputs at {values['sp']:.4g} and {values['sn']:.4g} V, outputs at {values['outp']:.4g} and {values['outn']:.4g} V"


def burst_charge(time, idm, start, stop, frequency):
    # over the burst's last two periods, where the replica carries the burst alone with the quadrature
    if stop - start < 2 / frequency:
        raise MeasureError("the burst is shorter than two periods")
    return abs(phasor(*cut(time, idm, stop - 2 / frequency, stop), frequency)) / (2 * OMEGA)


def write_table(path, entries, origin):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(COLUMNS)
        for entry in entries:
            table.writerow(
                [f"{(entry['time'] - origin) * 1e6:.5g}", f"{entry['amplitude'] * 100:.4g}"]
                + [f"{entry[name] * 1e3:.4g}" for name in LEVELS]
            )


def write_summary(path, figures, state, failures):
    # signoff keeps no figure of a failed post, so they are kept here as well
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(("name", "value"))
        for name, value in figures:
            table.writerow((name, f"{value:.6g}"))
        table.writerow(("end", state))
        for failure in failures:
            table.writerow(("failure", failure))


def measure():
    """Figures that the run gives, and the reasons that it fails, if any."""
    require()
    folder = Path(os.environ["SIGNOFF_DIR"])
    timing = read_printed(folder / "timing.txt", TIMING)
    data = load("overload.txt", ["time", "outp", "outn", "sp", "sn", "idm", "vres", "settle", "tail", "dp", "dn"])
    time = scale(data["time"], "time", strict=False)
    frequency = timing["carrier_hz"]
    period = 1 / frequency
    if timing["range_fc"] <= 0:
        raise MeasureError("the corner sets no output range (qrange), so there is no burst to size")
    start = timing["burst_period"] * period
    stop = start + timing["burst_length"] * period
    if timing["burst_period"] < REFERENCE_PERIODS + 4:
        raise MeasureError(f"the burst starts after {timing['burst_period']:g} periods, too early for a reference of {REFERENCE_PERIODS}")

    charge = burst_charge(time, data["idm"], start, stop, frequency)
    wanted = 2 * timing["range_fc"] * 1e-15
    if abs(charge / wanted - 1) > BURST_TOLERANCE:
        raise MeasureError(f"the burst carries {charge * 1e15:.4g} fC, not twice the range ({wanted * 1e15:.4g} fC)")

    before = periods(time, data, start - REFERENCE_PERIODS * period, REFERENCE_PERIODS, frequency)
    amplitude, trends = reference(before)
    during = deviations(periods(time, data, start, int(round(timing["burst_length"])), frequency), amplitude, trends)
    count = int(np.floor((time[-1] - stop) * frequency * (1 + 1e-6)))
    after = deviations(periods(time, data, stop, count, frequency), amplitude, trends)
    write_table(folder / "overload.csv", deviations(before, amplitude, trends) + during + after, stop)

    excursion = max(abs(entry[name]) for entry in during for name in ("sp", "sn"))
    later = max(abs(entry[name]) for entry in after for name in ("sp", "sn"))
    intended, state = end_state(time, data, frequency)
    figures = [
        ("burst_fc", charge * 1e15),
        ("excursion_mv", excursion * 1e3),
        ("after_excursion_mv", later * 1e3),
        ("end_state", 1.0 if intended else 0.0),
        # volts per second, which is millivolts per millisecond
        ("end_rate_mv_per_ms", end_rate(after, period)),
    ]
    failures = []
    try:
        figures.insert(0, ("recovery_us", recovery_time(after, period) * 1e6))
    except MeasureError as error:
        failures.append(str(error))
    # last, because signoff quotes a failed post's last line
    if not intended:
        failures.append(f"the run ends in {state}")
    write_summary(folder / "summary.csv", figures, state, failures)
    return figures, state, failures


def main(argv=None):
    commands = parser("overload", "Recovery from a burst of twice the output range, from overload.txt and timing.txt")
    commands.parse_args(argv)
    try:
        figures, state, failures = measure()
    except MeasureError as error:
        print(f"measure.overload: {error}", file=sys.stderr)
        sys.exit(1)
    # the figures are printed even when the run fails, since a wrong end state is a result to keep
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    if not failures:
        print(f"measure.overload: the run ends in {state}", file=sys.stderr)
    for failure in failures:
        print(f"measure.overload: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
