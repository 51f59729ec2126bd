import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.overload import LEVELS, REFERENCE_PERIODS, deviations, end_state, periods, recovery_time, reference
from measure.post import OMEGA, load, parser
from measure.range import cut
from measure.state import require
from measure.tran import phasor
from measure.wrdata import read_printed, scale

LEVEL = 10e-3
FINE_LEVEL = 1e-3
BURST_TOLERANCE = 0.02
FIT_PERIODS = 20
TIMING = ("carrier_hz", "burst_fc", "burst_period", "burst_length", "burst_sign")
COLUMNS = ["time", "outp", "outn", "sp", "sn", "idm", "icm", "vres", "settle", "run", "tail", "dp", "dn", "vdd"]


def burst_charge(time, data, start, stop, frequency, sign):
    """Charge a side that the burst adds, over its last two periods against the two before it."""
    if stop - start < 2 / frequency:
        raise MeasureError("the burst is shorter than two periods")
    if sign == -1:
        current, share = data["idm"], 2
    elif sign == 1:
        current, share = data["icm"], 1
    else:
        raise MeasureError(f"burst_sign is {sign:g}, neither -1 (antiphase) nor 1 (common mode)")
    during = phasor(*cut(time, current, stop - 2 / frequency, stop), frequency)
    before = phasor(*cut(time, current, start - 2 / frequency, start), frequency)
    return abs(during - before) / (share * OMEGA)


def worst_level(entry):
    return max(LEVELS, key=lambda name: abs(entry[name]))


def fine_recovery(after, period, level=FINE_LEVEL, fit=FIT_PERIODS):
    """Time to within level: from the run when it gets there, else carried on along the decay at its end.

    After the release the inputs settle through the pseudo-resistors with a time constant of tens of
    milliseconds, longer than a run, so the last periods are fitted with an exponential towards the
    reference and the fit is followed to the level.
    """
    try:
        return recovery_time(after, period, level=level), False
    except MeasureError:
        pass
    if len(after) < fit:
        raise MeasureError(f"the run holds {len(after)} periods after the burst, fewer than the {fit} of the fit")
    tail = after[-fit:]
    name = worst_level(tail[-1])
    values = np.array([entry[name] for entry in tail])
    if np.any(values == 0) or np.any(np.sign(values) != np.sign(values[-1])):
        raise MeasureError(f"{name} crosses its level in the last {fit} periods, so its decay cannot be fitted")
    times = np.arange(len(after) - fit + 1, len(after) + 1) * period
    slope, intercept = np.polyfit(times, np.log(np.abs(values)), 1)
    if slope >= 0:
        raise MeasureError(f"{name} moves away from its level at the end of the run ({values[-1] * 1e3:+.3g} mV)")
    return (np.log(level) - intercept) / slope, True


def settle_entries(time, settle, high):
    """Rising edges of settle through half its high level, with their times."""
    above = settle > high / 2
    rising = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    return time[rising]


def measure():
    require()
    folder = Path(os.environ["SIGNOFF_DIR"])
    timing = read_printed(folder / "timing.txt", TIMING)
    data = load("overload.txt", COLUMNS)
    time = scale(data["time"], "time", strict=False)
    frequency = timing["carrier_hz"]
    period = 1 / frequency
    start = timing["burst_period"] * period
    stop = start + timing["burst_length"] * period
    if timing["burst_period"] < REFERENCE_PERIODS + 4:
        raise MeasureError(f"the burst starts after {timing['burst_period']:g} periods, too early for a reference of {REFERENCE_PERIODS}")

    charge = burst_charge(time, data, start, stop, frequency, timing["burst_sign"])
    wanted = timing["burst_fc"] * 1e-15
    if abs(charge / wanted - 1) > BURST_TOLERANCE:
        raise MeasureError(f"the burst carries {charge * 1e15:.4g} fC a side, not {wanted * 1e15:.4g} fC")

    before = periods(time, data, start - REFERENCE_PERIODS * period, REFERENCE_PERIODS, frequency)
    amplitude, trends = reference(before)
    count = int(np.floor((time[-1] - stop) * frequency * (1 + 1e-6)))
    after = deviations(periods(time, data, stop, count, frequency), amplitude, trends)

    intended, state = end_state(time, data, frequency)
    if not intended:
        raise MeasureError(f"the run ends in {state}")
    coarse = recovery_time(after, period, level=LEVEL)
    fine, extrapolated = fine_recovery(after, period)
    if extrapolated:
        print(f"measure.recovery: recovery_1mv_ms carried on from the decay over the run's last {FIT_PERIODS} periods", file=sys.stderr)
    entries = settle_entries(time, data["settle"], data["vdd"][-1])
    print(f"measure.recovery: settle entered {entries.size} times, at " + ", ".join(f"{moment * 1e3:.4g}" for moment in entries) + " ms", file=sys.stderr)
    return [("burst_fc", charge * 1e15), ("recovery_ms", coarse * 1e3), ("recovery_1mv_ms", fine * 1e3)]


def main(argv=None):
    commands = parser("recovery", "Recovery from a burst at the carrier, from overload.txt and timing.txt")
    commands.parse_args(argv)
    try:
        figures = measure()
    except MeasureError as error:
        print(f"measure.recovery: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
