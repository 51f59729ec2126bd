import numpy as np
import pytest

from measure import MeasureError
from measure.post import F0, OMEGA
from measure.tran import amplitude, charge_gain_error, check_steps, dc_shift, supply_power

PERIOD = 1 / F0


def uneven_time(periods, points, seed=7):
    generator = np.random.default_rng(seed)
    inner = np.sort(generator.uniform(0, periods * PERIOD, points))
    return np.concatenate(([0.0], inner, [periods * PERIOD]))


def test_amplitude_of_unevenly_sampled_sine():
    time = uneven_time(7.3, 4000)
    signal = 0.3 + 1.7 * np.sin(OMEGA * time + 0.4) + 0.5 * np.sin(3 * OMEGA * time + 1.0)
    assert amplitude(time, signal, 4) == pytest.approx(1.7, rel=2e-4)
    assert amplitude(time, np.cos(OMEGA * time), 1) == pytest.approx(1, rel=2e-4)


def test_amplitude_takes_the_last_periods():
    time = uneven_time(8, 4000)
    signal = np.where(time < 4 * PERIOD, 1.0, 2.0) * np.sin(OMEGA * time)
    assert amplitude(time, signal, 4) == pytest.approx(2, rel=2e-4)
    assert amplitude(time, signal, 8) == pytest.approx(1.5, rel=2e-3)


def test_short_run_or_coarse_steps_fail():
    time = uneven_time(3.9, 2000)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        amplitude(time, np.sin(OMEGA * time), 4)
    check_steps(np.linspace(0, 4 * PERIOD, 4 * 40 + 1), 4)
    with pytest.raises(MeasureError, match="time step"):
        check_steps(np.linspace(0, 4 * PERIOD, 4 * 30 + 1), 4)


def bench_signals(time, gain, capacitance=1e-12, spare=1.1e-12):
    charge = 1e-13 * np.sin(OMEGA * time + 0.2) + 3e-14 * np.sin(3 * OMEGA * time)
    idm = 1e-13 * OMEGA * np.cos(OMEGA * time + 0.2) + 9e-14 * OMEGA * np.cos(3 * OMEGA * time)
    vd = -gain * charge / capacitance + 0.01
    vcfb = 0.2 * np.sin(OMEGA * time) + 1.65
    icfb = spare * 0.2 * OMEGA * np.cos(OMEGA * time)
    return vd, idm, vcfb, icfb


@pytest.mark.parametrize("gain, expected", [(1.0, 0.0), (2.0, 100.0), (0.97, 3.0)])
def test_charge_gain_error(gain, expected):
    time = uneven_time(6, 5000)
    vd, idm, vcfb, icfb = bench_signals(time, gain, capacitance=1.1e-12)
    assert charge_gain_error(time, vd, idm, vcfb, icfb) == pytest.approx(expected, abs=0.02)


def test_charge_gain_uses_the_spare_capacitor():
    time = uneven_time(6, 5000)
    vd, idm, vcfb, icfb = bench_signals(time, 1.0, capacitance=1e-12, spare=1.1e-12)
    assert charge_gain_error(time, vd, idm, vcfb, icfb) == pytest.approx(10.0, abs=0.02)


def test_supply_power_over_whole_periods():
    time = uneven_time(6.5, 4000)
    vdd = 3.3 + 0.01 * np.sin(OMEGA * time)
    idd = 4e-4 + 1e-4 * np.sin(2 * OMEGA * time) + np.where(time < 2 * PERIOD, 1e-3, 0)
    assert supply_power(time, vdd, idd) == pytest.approx(1.32e-3, rel=1e-4)
    with pytest.raises(MeasureError, match="not positive"):
        supply_power(time, vdd, -idd)


def saturating(voltage, forward=4e-12, reverse=6e-12, width=0.03):
    return np.where(voltage > 0, forward, reverse) * np.tanh(voltage / width)


def offset_by_brute_force(amplitude, **element):
    # mean current of the analytic element over a densely sampled period, bisected on the offset
    phase = np.linspace(0, 2 * np.pi, 200001)[:-1]
    low, high = -amplitude, amplitude
    for _ in range(60):
        middle = (low + high) / 2
        if np.mean(saturating(amplitude * np.sin(phase) + middle, **element)) > 0:
            high = middle
        else:
            low = middle
    return abs((low + high) / 2)


@pytest.mark.parametrize("forward, reverse", [(4e-12, 6e-12), (6e-12, 4e-12), (5e-12, 5e-12)])
def test_dc_shift_of_a_saturating_element(forward, reverse):
    time = uneven_time(6, 12000)
    voltage = 0.07 * np.sin(OMEGA * time + 0.3)
    current = saturating(voltage, forward, reverse)
    expected = offset_by_brute_force(0.07, forward=forward, reverse=reverse)
    assert dc_shift(time, voltage, current) == pytest.approx(expected, abs=5e-4)
    if forward != reverse:
        assert expected > 5e-3


def test_dc_shift_of_a_linear_element_is_its_offset():
    time = uneven_time(6, 6000)
    voltage = 0.05 * np.sin(OMEGA * time)
    assert dc_shift(time, voltage, 1e-10 * (voltage - 0.002)) == pytest.approx(2e-3, rel=1e-3)
    assert dc_shift(time, voltage, 1e-10 * (voltage + 0.002)) == pytest.approx(2e-3, rel=1e-3)


def test_dc_shift_needs_a_moving_element():
    time = uneven_time(6, 2000)
    with pytest.raises(MeasureError, match="does not move"):
        dc_shift(time, np.zeros(time.size), np.ones(time.size))
    with pytest.raises(MeasureError, match="no offset"):
        voltage = 0.05 * np.sin(OMEGA * time)
        dc_shift(time, voltage, 1e-12 + 0 * voltage + 1e-15 * voltage)
