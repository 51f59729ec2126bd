from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import carrier_gain, check_probe, crossings, phase_margin, return_ratio
from measure.post import F0
from measure.wrdata import read

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(2, 10, 161)


def admittances(frequency, gm_pole=40e6):
    s = 2j * np.pi * frequency
    return {
        "output": 1e-5 + s * 2e-12,
        "network": 1e-6 + s * 0.5e-12,
        "feedback": 1e-7 + s * 1e-12,
        "input": 1e-7 + s * 3e-12,
        "gm": 1e-3 / (1 + s / (2 * np.pi * gm_pole)),
    }


def probe_run(frequency, source_voltage, source_current):
    # nodes o, x, c and the probe current i(Vt) from x to o; the vccs pulls gm*v(c) out of o
    y = admittances(frequency)
    matrix = np.zeros((frequency.size, 4, 4), dtype=complex)
    drive = np.zeros((frequency.size, 4), dtype=complex)
    matrix[:, 0, 0] = y["output"]
    matrix[:, 0, 2] = y["gm"]
    matrix[:, 0, 3] = -1
    matrix[:, 1, 1] = y["network"] + y["feedback"]
    matrix[:, 1, 2] = -y["feedback"]
    matrix[:, 1, 3] = 1
    drive[:, 1] = source_current
    matrix[:, 2, 1] = -y["feedback"]
    matrix[:, 2, 2] = y["feedback"] + y["input"]
    matrix[:, 3, 1] = 1
    matrix[:, 3, 0] = -1
    drive[:, 3] = source_voltage
    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return {"vo": solution[:, 0], "vx": solution[:, 1], "it": solution[:, 3]}


def bode_return_ratio(frequency):
    # loop closed, the vccs driven by a unit test voltage instead of v(c)
    y = admittances(frequency)
    matrix = np.zeros((np.size(frequency), 2, 2), dtype=complex)
    matrix[:, 0, 0] = y["output"] + y["network"] + y["feedback"]
    matrix[:, 0, 1] = -y["feedback"]
    matrix[:, 1, 0] = -y["feedback"]
    matrix[:, 1, 1] = y["feedback"] + y["input"]
    drive = np.zeros((np.size(frequency), 2), dtype=complex)
    drive[:, 0] = -y["gm"]
    return -np.linalg.solve(matrix, drive[..., None])[:, 1, 0]


def tian(frequency):
    first = probe_run(frequency, 1, 0)
    second = probe_run(frequency, 0, 1)
    return first, second, return_ratio(first["vx"], first["vo"], second["it"])


def reference_margin():
    low, high = np.log(1e6), np.log(1e9)
    for _ in range(100):
        middle = (low + high) / 2
        if abs(bode_return_ratio(np.array([np.exp(middle)]))[0]) > 1:
            low = middle
        else:
            high = middle
    unity = np.exp(low)
    return unity, 180 + np.degrees(np.angle(bode_return_ratio(np.array([unity]))[0]))


def test_tian_matches_the_bode_return_ratio():
    first, second, loop_gain = tian(FREQUENCY)
    check_probe(first["vx"], first["vo"], second["vx"], second["vo"])
    assert np.allclose(loop_gain, bode_return_ratio(FREQUENCY), rtol=1e-8, atol=0)
    assert np.allclose(loop_gain, closed_form(FREQUENCY), rtol=1e-8, atol=0)


def closed_form(frequency, gm_pole=40e6):
    y = admittances(frequency, gm_pole)
    divider = y["feedback"] / (y["feedback"] + y["input"])
    return y["gm"] * divider / (y["output"] + y["network"] + divider * y["input"])


def test_ngspice_probe_runs(ngspice_case):
    # loop_ngspice.cir is this network with a constant gm,
    # probed by Vt x o and It 0 x as the benches place them
    data = read(ngspice_case("loop_ngspice"))
    check_probe(data["vx1"], data["vo1"], data["vx2"], data["vo2"])
    loop_gain = return_ratio(data["vx1"], data["vo1"], data["it2"])
    assert np.allclose(loop_gain, closed_form(data["frequency"], np.inf), rtol=1e-5, atol=0)


def test_phase_margin_of_the_network():
    _, _, loop_gain = tian(FREQUENCY)
    unity, margin = reference_margin()
    assert 60 < margin < 85
    assert phase_margin(FREQUENCY, loop_gain) == pytest.approx((unity, margin), rel=2e-3)
    doubled = phase_margin(FREQUENCY, 2 * loop_gain)
    assert abs(doubled[1] - margin) > 5


def test_reversed_probe_fails():
    first = probe_run(FREQUENCY, 1, 0)
    second = probe_run(FREQUENCY, 0, 1)
    reversed_first = probe_run(FREQUENCY, -1, 0)
    with pytest.raises(MeasureError, match="reversed"):
        check_probe(reversed_first["vx"], reversed_first["vo"], second["vx"], second["vo"])
    with pytest.raises(MeasureError, match="not zero"):
        check_probe(first["vx"], first["vo"], first["vx"], first["vo"])


def three_poles(frequency):
    s = 1j * frequency
    return 1e3 / ((1 + s / 1e3) * (1 + s / 1e5) ** 2)


def test_margin_past_minus_180_stays_negative():
    frequency = np.logspace(0, 8, 401)
    low, high = 1e5, 1e7
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(three_poles(middle)) > 1 else (low, middle)
    expected = 180 - np.degrees(np.arctan(low / 1e3) + 2 * np.arctan(low / 1e5))
    assert expected < -30
    unity, margin = phase_margin(frequency, three_poles(frequency))
    assert unity == pytest.approx(low, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def shaped_loop(frequency, phase_knots):
    log_frequency = np.log10(frequency)
    level = np.interp(log_frequency, [3, np.log10(3e5), np.log10(3e6), 9], [40, -10, 10, -40])
    phase = np.interp(log_frequency, *zip(*phase_knots))
    return 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def segment_crossing(start, stop):
    (log_a, level_a), (log_b, level_b) = start, stop
    return 10 ** (log_a + level_a / (level_a - level_b) * (log_b - log_a))


FIRST = segment_crossing((3, 40), (np.log10(3e5), -10))
THIRD = segment_crossing((np.log10(3e6), 10), (9, -40))


@pytest.mark.parametrize(
    "phase_knots, expected",
    [
        ([(3, -90), (4.5, -150), (5.3, -150), (5.7, -100), (6.3, -100), (6.7, -120), (7.3, -120), (9, -200)], (FIRST, 30)),
        ([(3, -90), (4.5, -120), (5.3, -120), (5.7, -100), (6.3, -100), (6.7, -150), (7.3, -150), (9, -200)], (THIRD, 30)),
    ],
)
def test_worst_of_several_crossings(phase_knots, expected):
    frequency = np.logspace(3, 9, 541)
    loop_gain = shaped_loop(frequency, phase_knots)
    assert len(crossings(frequency, loop_gain)) == 3
    assert phase_margin(frequency, loop_gain) == pytest.approx(expected, rel=1e-9)


def test_no_crossing_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError, match="never crosses 1"):
        phase_margin(frequency, three_poles(frequency) * 1e-6)


def band_pass(frequency, high_pass=100.0, second_high_pass=None):
    s = 1j * frequency
    loop_gain = 40 * (s / high_pass) / (1 + s / high_pass) / (1 + s / 1e5) / (1 + s / 3e7)
    if second_high_pass is not None:
        loop_gain = loop_gain * (s / second_high_pass) / (1 + s / second_high_pass)
    return loop_gain


def test_lower_crossing_of_a_band_pass_loop():
    frequency = np.logspace(-1, 9, 1001)
    found = crossings(frequency, band_pass(frequency))
    assert len(found) == 2
    lower, upper = sorted(found)
    # one high-pass pole well below the crossing leaves almost 90 degrees
    assert lower[0] == pytest.approx(100 / 40, rel=0.02)
    assert lower[1] == pytest.approx(90, abs=2)
    assert upper[1] < 90


def test_two_high_pass_poles_leave_a_thin_lower_margin():
    frequency = np.logspace(-1, 9, 1001)
    loop_gain = band_pass(frequency, high_pass=100.0, second_high_pass=100.0)
    unity, margin = phase_margin(frequency, loop_gain)
    assert unity < 1e3
    # two coincident poles at 100 Hz against a gain of 40: the crossing sits near 16 Hz, 161 degrees
    # of lead, so about 19 degrees of margin, where 180 plus the phase would read 341
    assert margin == pytest.approx(180 - 2 * np.degrees(np.arctan(100 / unity)), abs=1)
    assert 10 < margin < 30


def test_carrier_gain_reads_the_loop_at_the_carrier():
    frequency = np.logspace(2, 8, 601)
    loop_gain = 1e3 / (1 + 1j * frequency / F0)
    assert carrier_gain(frequency, loop_gain) == pytest.approx(1e3 / np.sqrt(2), rel=1e-3)
    assert carrier_gain(frequency, 2 * loop_gain) == pytest.approx(2e3 / np.sqrt(2), rel=1e-3)


def test_carrier_outside_the_sweep_fails():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(MeasureError, match="misses the carrier"):
        carrier_gain(frequency, 1e3 / (1 + 1j * frequency / 1e6))
