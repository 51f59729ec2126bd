import os

import numpy as np

from measure import MeasureError
from measure.post import F0, OMEGA, load, parser, run
from measure.wrdata import scale
from measure.state import require

PERIODS = 4
STEPS_PER_PERIOD = 40


def segment_weights(phase_step):
    small = np.abs(phase_step) < 0.1
    safe = np.where(small, 1.0, phase_step)
    turn = np.exp(-1j * safe)
    mean = (1 - turn) / (1j * safe)
    ramp = (turn * (1 + 1j * safe) - 1) / safe**2

    # series for short steps, where the closed forms cancel
    term = np.ones_like(phase_step, dtype=complex)
    mean_series = np.zeros_like(term)
    ramp_series = np.zeros_like(term)
    for order in range(8):
        mean_series += term / (order + 1)
        ramp_series += term / (order + 2)
        term = term * (-1j * phase_step) / (order + 1)

    mean = np.where(small, mean_series, mean)
    ramp = np.where(small, ramp_series, ramp)
    return mean - ramp, ramp


def window_start(time, periods, frequency=F0):
    start = time[-1] - periods / frequency
    if start < time[0] - 1e-9 / frequency:
        raise MeasureError(
            f"the run lasts {(time[-1] - time[0]) * 1e6:.4g} us, shorter than {periods} periods of {frequency:.6g} Hz"
        )
    return max(start, time[0])


def last_periods(time, values, periods, frequency=F0):
    start = window_start(time, periods, frequency)
    first = np.searchsorted(time, start, side="right")
    window_time = np.concatenate(([start], time[first:]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[first:]))
    return window_time, window_values


def phasor(time, values, frequency=F0):
    omega = 2 * np.pi * frequency
    step = np.diff(time)
    lead, trail = segment_weights(omega * step)
    rotation = np.exp(-1j * omega * time[:-1])
    integral = np.sum(step * rotation * (values[:-1] * lead + values[1:] * trail))
    return 2 * integral / (time[-1] - time[0])


def average(time, values):
    step = np.diff(time)
    return np.sum(step * (values[:-1] + values[1:]) / 2) / (time[-1] - time[0])


def check_steps(time, periods, frequency=F0):
    start = window_start(time, periods, frequency)
    longest = np.max(np.diff(np.concatenate(([start], time[time > start]))))
    if longest > (1 + 1e-6) / (frequency * STEPS_PER_PERIOD):
        raise MeasureError(
            f"a time step of {longest * 1e9:.4g} ns is longer than 1/{STEPS_PER_PERIOD} of a period; lower the maximum step"
        )


def amplitude(time, values, periods, frequency=F0):
    window_time, window_values = last_periods(time, values, periods, frequency)
    return abs(phasor(window_time, window_values, frequency))


def charge_gain_error(time, vd, idm, vcfb, icfb, periods=PERIODS):
    vd, idm, vcfb, icfb = (amplitude(time, values, periods) for values in (vd, idm, vcfb, icfb))
    if idm == 0 or vcfb == 0 or icfb == 0:
        raise MeasureError("idm, vcfb or icfb has no component at f0")
    charge = idm / OMEGA
    capacitance = icfb / (OMEGA * vcfb)
    return abs(vd * capacitance / charge - 1) * 100


def supply_power(time, vdd, idd, periods=PERIODS):
    window_time, power = last_periods(time, vdd * idd, periods)
    power = average(window_time, power)
    if power <= 0:
        raise MeasureError(f"supply power is {power:.4g} W, not positive; idd must be the current drawn from VDD")
    return power


def element_curve(voltage, current, points=201):
    # the pseudo-resistor's current against its voltage, as the signal traces it; the same voltage is
    # reached rising and falling, so samples are averaged in narrow bins
    edges = np.linspace(voltage.min(), voltage.max(), points + 1)
    index = np.clip(np.digitize(voltage, edges) - 1, 0, points - 1)
    count = np.bincount(index, minlength=points)
    filled = count > 0
    mean_voltage = np.bincount(index, weights=voltage, minlength=points)[filled] / count[filled]
    mean_current = np.bincount(index, weights=current, minlength=points)[filled] / count[filled]
    return mean_voltage, mean_current


def dc_shift(time, voltage, current, periods=PERIODS):
    # the dc offset at which the element's mean current over the signal vanishes, which the input
    # settles to over the feedback time constant
    window_time, window_voltage = last_periods(time, voltage, periods)
    _, window_current = last_periods(time, current, periods)
    if np.ptp(window_voltage) == 0 or np.ptp(window_current) == 0:
        raise MeasureError("the pseudo-resistor's voltage or current does not move over the window")
    curve_voltage, curve_current = element_curve(window_voltage, window_current)

    if curve_voltage.size < 4:
        raise MeasureError("the pseudo-resistor's voltage spans too few distinct values over the window")
    # end slopes from the outer tenth of the curve, never negative: the element is passive
    span = max(2, curve_voltage.size // 10)
    low_slope = max(0.0, np.polyfit(curve_voltage[:span], curve_current[:span], 1)[0])
    high_slope = max(0.0, np.polyfit(curve_voltage[-span:], curve_current[-span:], 1)[0])

    def element(voltage):
        # carried on straight past either end of the traced range
        inside = np.interp(voltage, curve_voltage, curve_current)
        below = curve_current[0] + low_slope * (voltage - curve_voltage[0])
        above = curve_current[-1] + high_slope * (voltage - curve_voltage[-1])
        return np.where(voltage < curve_voltage[0], below, np.where(voltage > curve_voltage[-1], above, inside))

    def mean_current(offset):
        return average(window_time, element(window_voltage + offset))

    reach = np.ptp(window_voltage) / 2
    low, high = -reach, reach
    if np.sign(mean_current(low)) == np.sign(mean_current(high)):
        raise MeasureError(f"no offset within {reach * 1e3:.3g} mV brings the pseudo-resistor's mean current to zero")
    for _ in range(60):
        middle = (low + high) / 2
        if np.sign(mean_current(middle)) == np.sign(mean_current(low)):
            low = middle
        else:
            high = middle
    return abs((low + high) / 2)


def measure(arguments):
    periods = arguments.periods
    if periods is None:
        try:
            periods = int(os.environ.get("MEASURE_PERIODS", PERIODS))
        except ValueError:
            raise MeasureError(f"MEASURE_PERIODS={os.environ['MEASURE_PERIODS']} is not a whole number") from None
    if periods < 1:
        raise MeasureError(f"{periods} periods asked for, at least 1 is needed")

    require()
    data = load("tran.txt", ["time", "vd", "idm", "vcfb", "icfb", "vdd", "idd", "ifbp", "ifbn", "vabp", "vabn"])
    time = scale(data["time"], "time", strict=False)
    check_steps(time, periods)
    error = charge_gain_error(time, data["vd"], data["idm"], data["vcfb"], data["icfb"], periods)
    power = supply_power(time, data["vdd"], data["idd"], periods)
    shift = max(
        dc_shift(time, data["vabp"], data["ifbp"], periods),
        dc_shift(time, data["vabn"], data["ifbn"], periods),
    )
    return [("gain_err_pct", error), ("p_mw", power * 1e3), ("dc_shift_mv", shift * 1e3)]


def main(argv=None):
    commands = parser("tran", "Transient charge gain error and supply power from tran.txt")
    commands.add_argument(
        "--periods", type=int, help=f"whole periods of f0 before the end of the run (MEASURE_PERIODS, default {PERIODS})"
    )
    run("tran", measure, commands.parse_args(argv))


if __name__ == "__main__":
    main()
