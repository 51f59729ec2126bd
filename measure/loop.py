import numpy as np

from measure import MeasureError
from measure.post import F0, load, parser, run
from measure.wrdata import scale
from measure.state import require

PROBE_TOLERANCE = 1e-4


def return_ratio(vx1, vo1, it2):
    # run 2 injects 1 A into x, of which i(Vt) returns into the amplifier side o and 1 - i(Vt) enters
    # the network, so Ti = it2/(1 - it2); run 1 gives Tv = -vo1/vx1, and T combines the two
    voltage_ratio = -vo1 / vx1
    current_ratio = it2 / (1 - it2)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def check_probe(vx1, vo1, vx2, vo2):
    # the probe source sets v(x) - v(o); a reversed or rescaled probe would silently give another T
    if np.max(np.abs(vx1 - vo1 - 1)) > PROBE_TOLERANCE * max(1.0, np.max(np.abs(vo1))):
        raise MeasureError("vx1 - vo1 is not 1 in run 1: the probe source is reversed or not a unit injection")
    if np.max(np.abs(vx2 - vo2)) > PROBE_TOLERANCE * max(1e-12, np.max(np.abs(vx2))):
        raise MeasureError("vx2 differs from vo2 in run 2: the probe source is not zero there")


def crossings(frequency, loop_gain):
    level = np.log(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = level > 0
    found = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[index] / (level[index] - level[index + 1])
        log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        # a crossing below a high-pass part of the loop lies at a positive phase, and 180 less its
        # size is the margin there as it is at a negative one
        margin = 180 - abs(phase[index] + fraction * (phase[index + 1] - phase[index]))
        found.append((float(np.exp(log_frequency)), float(margin)))
    return found


def phase_margin(frequency, loop_gain):
    found = crossings(frequency, loop_gain)
    if not found:
        span = np.abs(loop_gain)
        raise MeasureError(f"|T| never crosses 1 in the sweep (it spans {span.min():.3g} to {span.max():.3g})")
    return min(found, key=lambda crossing: crossing[1])


def carrier_gain(frequency, loop_gain):
    if not frequency[0] <= F0 <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the carrier")
    return float(np.exp(np.interp(np.log(F0), np.log(frequency), np.log(np.abs(loop_gain)))))


def measure(arguments):
    require(after=("state_ac1.txt", "state_ac2.txt"))
    data = load("loop.txt", ["frequency", "vx1", "vo1", "vx2", "vo2", "it2"])
    frequency = scale(data["frequency"], "frequency")
    check_probe(data["vx1"], data["vo1"], data["vx2"], data["vo2"])
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = return_ratio(data["vx1"], data["vo1"], data["it2"])
    if not np.all(np.isfinite(loop_gain)) or np.any(loop_gain == 0):
        raise MeasureError("the return ratio is zero or infinite at some frequency")
    unity, margin = phase_margin(frequency, loop_gain)
    return [("pm_deg", margin), ("ugf_mhz", unity / 1e6), ("t_carrier", carrier_gain(frequency, loop_gain))]


def main(argv=None):
    arguments = parser("loop", "Phase margin of a loop by Tian's method from loop.txt").parse_args(argv)
    run("loop", measure, arguments)


if __name__ == "__main__":
    main()
