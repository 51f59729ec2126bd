import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import load, parser, run
from measure.state import check_log, read_state
from measure.wrdata import scale

TOLERANCE = 0.01
HOLD = 0.2
IREF_WINDOW = (7e-6, 13e-6)
VCM_FRACTION = 0.45
VCM_TOLERANCE = 0.02
INPUT_DELAY = 2e-3
RELEASE_LEAD = 20e-6


def settling_time(time, values, tolerance=TOLERANCE, hold=HOLD):
    final = values[-1]
    band = tolerance * abs(final)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        settled = time[0]
    else:
        last = outside[-1]
        edge = final + band if values[last] > final else final - band
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        settled = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - settled < hold * time[-1]:
        return None
    return settled


def settled(name, signal, time, values, reason=None):
    # a signal that never settles, or settles to a wrong level, reads as the whole run: a fail
    if reason is None:
        moment = settling_time(time, values)
        if moment is not None:
            return moment
        reason = f"{name}: {signal} does not stay within 1 % of its final value over the last 20 % of the run"
    print(f"measure.startup: {reason}, so the run's length is printed", file=sys.stderr)
    return time[-1]


def reference_reason(iref):
    low, high = IREF_WINDOW
    if not low <= iref <= high:
        return f"t_ref_us: final iref {iref * 1e6:.4g} uA lies outside {low * 1e6:.0f} to {high * 1e6:.0f} uA"
    return None


def common_mode_reason(vcm, vdd, figure="t_cm_us"):
    target = VCM_FRACTION * vdd
    if abs(vcm - target) > VCM_TOLERANCE * abs(target):
        return f"{figure}: the final vcm {vcm:.4g} V lies more than 2 % from 0.45 vdd = {target:.4g} V"
    return None


def ramp_end(time, vdd):
    reached = np.flatnonzero(vdd >= 0.999 * vdd[-1])
    if reached.size == 0 or vdd[-1] <= 0:
        raise MeasureError("vdd never reaches its final value")
    return time[reached[0]]


def input_settling(time, inputs, finals, start):
    # the worst distance of either input from its dc over the rest of the run
    if time[-1] <= start:
        raise MeasureError(f"the run ends at {time[-1] * 1e3:.4g} ms, before the inputs are judged at {start * 1e3:.4g} ms")
    after = time >= start
    return max(np.max(np.abs(values[after] - final)) for values, final in zip(inputs, finals))


def release_time(time, settle):
    # the first sample after the peak at which settle is below half of it
    peak = int(np.argmax(settle))
    fallen = np.flatnonzero(settle[peak:] < settle[peak] / 2)
    if settle[peak] <= 0 or fallen.size == 0:
        raise MeasureError("settle never rises and falls again, so the release is not in the run")
    return time[peak + fallen[0]]


def release_step(time, settle, vd, lead=RELEASE_LEAD):
    # the differential output just before the settle release against the end of the run
    release = release_time(time, settle)
    if release - lead < time[0] or time[-1] - release < 2 * lead:
        raise MeasureError(f"the release at {release * 1e3:.4g} ms is too near an end of the run")
    return abs(vd[-1] - np.interp(release - lead, time, vd))


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    data = load("startup.txt", ["time", "vres", "iref", "vcm", "vdd", "vd", "sp", "sn", "settle"])
    time = scale(data["time"], "time", strict=False)

    reference = settled("t_ref_us", "vres", time, data["vres"], reference_reason(data["iref"][-1]))
    common_mode = settled("t_cm_us", "vcm", time, data["vcm"], common_mode_reason(data["vcm"][-1], data["vdd"][-1]))
    figures = [("t_ref_us", reference * 1e6), ("t_cm_us", common_mode * 1e6)]

    # a run with no release still reports its start-up; the rows that need the release then have no figure
    try:
        check_log(Path(folder) / "run.log")
        final = read_state(Path(folder) / "state.txt")
        start = ramp_end(time, data["vdd"]) + INPUT_DELAY
        inputs = input_settling(time, (data["sp"], data["sn"]), (final["sp"], final["sn"]), start)
        offset = release_step(time, data["settle"], data["vd"])
    except MeasureError as error:
        print(f"measure.startup: {error}", file=sys.stderr)
        return figures
    return figures + [("input_settle_mv", inputs * 1e3), ("release_offset_mv", offset * 1e3)]


def main(argv=None):
    arguments = parser("startup", "Settling of the reference, the output common mode and the inputs from startup.txt").parse_args(argv)
    run("startup", measure, arguments)


if __name__ == "__main__":
    main()
