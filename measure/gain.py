import numpy as np

from measure import MeasureError
from measure.post import F0, load, parser, run
from measure.wrdata import scale
from measure.state import require


def at_frequency(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.6g} Hz lies outside the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    distance = np.abs(np.log(frequency / target))
    nearest = np.argmin(distance)
    if distance[nearest] < 1e-9:
        return values[nearest]
    return np.interp(np.log(target), np.log(frequency), values)


def gain_error_pct(frequency, vd, qdm, cfb, target=F0):
    if np.any(np.abs(qdm) == 0):
        raise MeasureError("qdm is zero at some frequency")
    ratio = np.abs(vd) * np.abs(cfb) / np.abs(qdm)
    return abs(at_frequency(frequency, ratio, target) - 1) * 100


def corner_frequency(frequency, gain, top=F0):
    if np.any(gain <= 0):
        raise MeasureError("the charge gain is zero at some frequency")
    below = np.flatnonzero(frequency <= top * (1 + 1e-9))
    if below.size == 0:
        raise MeasureError(f"the sweep starts above {top:.6g} Hz")
    plateau = below[np.argmax(gain[below])]
    level = gain[plateau] / np.sqrt(2)
    under = np.flatnonzero(gain[:plateau] <= level)
    if under.size == 0:
        raise MeasureError(f"the charge gain stays within 3 dB of its plateau down to {frequency[0]:.3g} Hz")

    low = under[-1]
    high = low + 1
    log_frequency = np.log(frequency[low : high + 1])
    log_gain = np.log(gain[low : high + 1])
    fraction = (np.log(level) - log_gain[0]) / (log_gain[1] - log_gain[0])
    return float(np.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0])))


def measure(arguments):
    require(after=("state_ac.txt",))
    data = load("gain.txt", ["frequency", "vd", "qdm", "cfb"])
    frequency = scale(data["frequency"], "frequency")
    vd, qdm, cfb = data["vd"], data["qdm"], data["cfb"]

    error = gain_error_pct(frequency, vd, qdm, cfb)
    pole = corner_frequency(frequency, np.abs(vd) / np.abs(qdm))
    return [("err_pct", error), ("fp_khz", pole / 1e3)]


def main(argv=None):
    arguments = parser("gain", "Charge gain error at f0 and feedback pole from gain.txt").parse_args(argv)
    run("gain", measure, arguments)


if __name__ == "__main__":
    main()
