import os
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import load, parser, run
from measure.state import REFERENCE_WINDOW, read_log
from measure.wrdata import scale

STEP_TIME = 0.3e-3
WINDOW = 20e-6
# the step must move the signal by at least this much to be read
SMALLEST_STEP = 1e-3
# the signal must hold within this share of its step over the last window
SETTLED = 0.1
FAILURES = ("timestep too small", "simulation(s) aborted", "doAnalyses")


def check_log(path):
    text = read_log(path)
    for failure in FAILURES:
        if failure in text:
            raise MeasureError(f"the transient did not run through ({failure})")


def check_settle_mode(time, settle, vdd, vres, step=STEP_TIME):
    # the whole response lies in the settle mode, with the reference running
    after = time >= step - WINDOW
    if np.min(settle[after] - 0.5 * vdd[after]) < 0:
        raise MeasureError("settle falls below half the supply before the run ends, so the response is not the settle mode's")
    low, high = REFERENCE_WINDOW
    if not np.all((vres[after] >= low) & (vres[after] <= high)):
        raise MeasureError("the reference resistor leaves its window around the step: the reference is not running")


def overshoot_pct(name, time, values, step=STEP_TIME, window=WINDOW):
    """Overshoot of a step response in percent of the step, 0 when it does not pass its final value."""
    if time[0] > step - window or time[-1] < step + 4 * window:
        raise MeasureError(f"{name}: the run from {time[0] * 1e3:.4g} to {time[-1] * 1e3:.4g} ms does not hold the step and its windows")
    before = (time >= step - window) & (time < step)
    last = time >= time[-1] - window
    if not before.any() or not last.any():
        raise MeasureError(f"{name}: no sample in a window")
    baseline = np.mean(values[before])
    final = np.mean(values[last])
    size = final - baseline
    if abs(size) < SMALLEST_STEP:
        raise MeasureError(f"{name} moves by {size * 1e3:.3g} mV, too little to read a step response")
    if np.max(np.abs(values[last] - final)) > SETTLED * abs(size):
        raise MeasureError(f"{name} has not settled over the last {window * 1e6:.0f} us")
    after = time > step
    beyond = np.sign(size) * (values[after] - final)
    return max(0.0, float(np.max(beyond))) / abs(size) * 100


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    check_log(Path(folder) / "run.log")
    data = load("settlestep.txt", ["time", "vdd", "vcm", "vicm", "vres", "settle"])
    time = scale(data["time"], "time", strict=False)
    check_settle_mode(time, data["settle"], data["vdd"], data["vres"])
    return [
        ("cm_overshoot_pct", overshoot_pct("vcm", time, data["vcm"])),
        ("icm_overshoot_pct", overshoot_pct("vicm", time, data["vicm"])),
    ]


def main(argv=None):
    arguments = parser("settlestep", "Overshoot of the output and input common mode after a supply step in the settle mode").parse_args(argv)
    run("settlestep", measure, arguments)


if __name__ == "__main__":
    main()
