import numpy as np

from measure import MeasureError
from measure.post import F0, load, parser, run
from measure.state import require
from measure.tran import STEPS_PER_PERIOD, window_start
from measure.wrdata import scale

TONE = 100.0
SETTLE = 10e-3
LEAST_TONE = 1e-4
TREND_DEGREE = 4


def tone_periods(time, settle=SETTLE, tone=TONE):
    # whole pairs of periods in each half of the window, so that the bins halfway between the tone's
    # products are orthogonal to them and to the carrier in the halves too
    periods = 4 * int(np.floor((time[-1] - max(settle, time[0])) * tone / 4 + 1e-6))
    if periods < 4:
        raise MeasureError(
            f"the run ends at {time[-1] * 1e3:.4g} ms, too short for four periods of {tone:g} Hz after {settle * 1e3:.4g} ms"
        )
    return periods


def fit(time, values, frequencies, degree=TREND_DEGREE):
    # Least squares over the window, each sample weighted by the time it stands for. A plain Fourier
    # sum is not enough here: 31.8 kHz is no whole multiple of 100 Hz, so the carrier's negative
    # frequency image and the slow dc drift leak tens of nanovolts into the sideband bins.
    middle = (time[0] + time[-1]) / 2
    half = (time[-1] - time[0]) / 2
    trend = np.polynomial.legendre.legvander((time - middle) / half, degree)
    columns = [trend]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (time - time[0])
        columns += [np.cos(phase)[:, None], np.sin(phase)[:, None]]
    basis = np.hstack(columns)

    spans = np.diff(time)
    weight = np.sqrt(np.concatenate(([spans[0]], spans[:-1] + spans[1:], [spans[-1]])) / 2)
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], values * weight, rcond=None)
    pairs = solution[degree + 1 :].reshape(-1, 2)
    return dict(zip(frequencies, np.hypot(pairs[:, 0], pairs[:, 1])))


def components(time, vd, tone, carrier):
    offsets = [-1.5 * tone, -tone, -tone / 2, 0, tone / 2, tone, 1.5 * tone]
    found = fit(time, vd, [tone, 2 * tone, 3 * tone, 2 * carrier, 3 * carrier] + [carrier + offset for offset in offsets])
    return {offset: found[carrier + offset] for offset in offsets}, found[tone]


def sidebands(time, vd, supply, settle=SETTLE, tone=TONE, carrier=F0):
    periods = tone_periods(time, settle, tone)
    # the samples themselves, since an interpolated first sample would add a spike across every bin
    start = window_start(time, periods, tone)
    inside = time >= start - 1e-12
    window_time, window_vd, window_supply = time[inside], vd[inside], supply[inside]

    longest = np.max(np.diff(window_time))
    if longest > (1 + 1e-6) / (carrier * STEPS_PER_PERIOD):
        raise MeasureError(
            f"a time step of {longest * 1e9:.4g} ns is longer than 1/{STEPS_PER_PERIOD} of a carrier period; lower the maximum step"
        )

    tone_volts = fit(window_time, window_supply, [tone, 2 * tone, 3 * tone])[tone]
    if tone_volts < LEAST_TONE:
        raise MeasureError(f"the supply carries {tone_volts * 1e3:.3g} mV at {tone:g} Hz, too little to refer the sidebands to")

    component, baseband = components(window_time, window_vd, tone, carrier)
    # bins halfway between the tone's products hold none of them, only what leaks from elsewhere
    floor = max(value for offset, value in component.items() if offset % tone)

    # the sidebands of the two halves of the window, which agree once the circuit has settled
    middle = start + periods / (2 * tone)
    early, _ = components(window_time[window_time <= middle], window_vd[window_time <= middle], tone, carrier)
    late, _ = components(window_time[window_time >= middle], window_vd[window_time >= middle], tone, carrier)
    change = max(abs(late[offset] - early[offset]) / component[offset] for offset in (-tone, tone))

    return {
        "carrier_mv": component[0] * 1e3,
        "tone_mv": tone_volts * 1e3,
        "lower_uv_per_v": component[-tone] / tone_volts * 1e6,
        "upper_uv_per_v": component[tone] / tone_volts * 1e6,
        "floor_uv_per_v": floor / tone_volts * 1e6,
        "change_pct": change * 100,
        "baseband_uv_per_v": baseband / tone_volts * 1e6,
        "window_ms": periods / tone * 1e3,
    }


def measure(arguments):
    require()
    data = load("sideband.txt", ["time", "vd", "supply"])
    time = scale(data["time"], "time", strict=False)
    return list(sidebands(time, data["vd"], data["supply"], settle=arguments.settle * 1e-3).items())


def main(argv=None):
    commands = parser("sideband", "Supply tone sidebands of the differential output around the carrier from sideband.txt")
    commands.add_argument("--settle", type=float, default=SETTLE * 1e3, help="start of the settled part in ms")
    run("sideband", measure, commands.parse_args(argv))


if __name__ == "__main__":
    main()
