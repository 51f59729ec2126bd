import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.post import F0, load, parser, run
from measure.startup import INPUT_DELAY, common_mode_reason, input_settling, ramp_end, release_time, settling_time
from measure.state import REFERENCE_WINDOW, check_log, read_state
from measure.wrdata import scale

# The supply current is averaged over 200 us that end 10 us before pd falls through half the supply
# and start at least 100 us after it rose, so that neither edge's transients are counted.
PD_WINDOW = 200e-6
PD_ENTRY = 100e-6
PD_GUARD = 10e-6
WAKE_LENGTH = 3e-3
PERIOD = 1 / F0


def edges(time, pd, vdd):
    """The moments at which pd crosses half the supply upwards and then downwards."""
    level = pd - vdd / 2
    rises = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
    falls = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"pd rises {rises.size} and falls {falls.size} times across half the supply, not once each")
    if falls[0] < rises[0]:
        raise MeasureError("pd falls before it rises, so the run holds no power-down")

    def crossing(index):
        fraction = -level[index] / (level[index + 1] - level[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return crossing(rises[0]), crossing(falls[0])


def mean_over(time, values, start, stop):
    # trapezoidal time average from start to stop
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments)) / (stop - start)


def powerdown_current(time, current, rise, fall):
    start, stop = fall - PD_GUARD - PD_WINDOW, fall - PD_GUARD
    if start < rise + PD_ENTRY:
        raise MeasureError(f"pd is high for {(fall - rise) * 1e6:.4g} us, too short for its {PD_WINDOW * 1e6:.0f} us window")
    return mean_over(time, current, start, stop)


def period_mean(time, values, period=PERIOD):
    """The mean of each sample's preceding carrier period, so that the carrier leaves the dc alone."""
    integral = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    earlier = np.interp(time - period, time, integral)
    means = (integral - earlier) / period
    means[time - period < time[0]] = np.nan
    return means


def wake_release(time, settle, fall):
    # the wake-up must enter the settle mode and leave it before the inputs are judged
    after = time >= fall
    try:
        release = release_time(time[after], settle[after])
    except MeasureError:
        raise MeasureError("settle never rises and falls again after pd falls, so the wake-up skips the settle mode") from None
    if release > fall + INPUT_DELAY:
        raise MeasureError(f"the wake-up releases the settle mode {(release - fall) * 1e3:.4g} ms after pd falls, "
                           f"later than the {INPUT_DELAY * 1e3:.0f} ms at which the inputs are judged")
    return release


def wake_time(name, signal, time, values, fall, reason):
    # settling from the fall of pd, with measure.startup's band and hold over the rest of the run
    after = time >= fall
    if reason is None:
        moment = settling_time(time[after] - fall, values[after])
        if moment is not None:
            return moment
        reason = f"{name}: {signal} does not stay within 1 % of its final value over the last 20 % of the wake-up"
    print(f"measure.powerdown: {reason}, so the wake-up's length is printed", file=sys.stderr)
    return time[-1] - fall


def reference_reason(vres):
    low, high = REFERENCE_WINDOW
    if not low <= vres <= high:
        return f"t_ref_wake_us: the final vres {vres * 1e3:.4g} mV lies outside {low * 1e3:.0f} to {high * 1e3:.0f} mV"
    return None


def measure(arguments):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    check_log(Path(folder) / "run.log")
    final = read_state(Path(folder) / "state.txt")
    data = load("powerdown.txt", ["time", "vdd", "idd", "pd", "vres", "vcm", "sp", "sn", "settle"])
    time = scale(data["time"], "time", strict=False)

    ramp = ramp_end(time, data["vdd"])
    rise, fall = edges(time, data["pd"], data["vdd"])
    before = time < rise
    if rise < ramp or release_time(time[before], data["settle"][before]) >= rise:
        raise MeasureError(f"pd rises at {rise * 1e3:.4g} ms, before the supply ramp and the settle release are over")
    if time[-1] - fall < WAKE_LENGTH:
        raise MeasureError(f"the run ends {(time[-1] - fall) * 1e3:.4g} ms after pd falls, less than {WAKE_LENGTH * 1e3:.4g} ms")
    release = wake_release(time, data["settle"], fall)

    current = powerdown_current(time, data["idd"], rise, fall)
    reference = wake_time("t_ref_wake_us", "vres", time, data["vres"], fall, reference_reason(data["vres"][-1]))
    common_mode = wake_time("t_cm_wake_us", "vcm", time, data["vcm"], fall,
                            common_mode_reason(data["vcm"][-1], data["vdd"][-1], "t_cm_wake_us"))
    inputs = input_settling(time, (period_mean(time, data["sp"]), period_mean(time, data["sn"])),
                            (final["sp"], final["sn"]), fall + INPUT_DELAY)
    return [
        ("pd_current_ua", current * 1e6),
        ("wake_settle_mv", inputs * 1e3),
        ("t_ref_wake_us", reference * 1e6),
        ("t_cm_wake_us", common_mode * 1e6),
        ("wake_release_ms", (release - fall) * 1e3),
    ]


def main(argv=None):
    arguments = parser("powerdown", "Power-down current and wake-up from powerdown.txt").parse_args(argv)
    run("powerdown", measure, arguments)


if __name__ == "__main__":
    main()
