import numpy as np
import pytest

from measure import MeasureError
from measure.post import F0, OMEGA
from measure.recovery import burst_charge, fine_recovery

PERIOD = 1 / F0


def currents(charge_side, sign, base=20e-15, periods=20, points=80):
    # short-circuit currents of the replica sensor: a base charge, then the burst from period 8 to 16
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    burst = (time >= 8 * PERIOD) & (time < 16 * PERIOD)
    side = base * OMEGA * np.cos(OMEGA * time) + np.where(burst, charge_side * OMEGA * np.sin(OMEGA * time), 0)
    other = -base * OMEGA * np.cos(OMEGA * time) + np.where(burst, sign * charge_side * OMEGA * np.sin(OMEGA * time), 0)
    return time, {"idm": side - other, "icm": (side + other) / 2}


@pytest.mark.parametrize("sign", [-1, 1])
def test_burst_charge_a_side(sign):
    time, data = currents(5e-12, sign)
    found = burst_charge(time, data, 8 * PERIOD, 16 * PERIOD, F0, sign)
    assert found == pytest.approx(5e-12, rel=1e-3)


def test_burst_charge_reads_the_wrong_current_as_no_burst():
    time, data = currents(5e-12, 1)
    assert burst_charge(time, data, 8 * PERIOD, 16 * PERIOD, F0, -1) < 0.01 * 5e-12


def test_burst_sign_must_be_one_of_two():
    time, data = currents(5e-12, 1)
    with pytest.raises(MeasureError):
        burst_charge(time, data, 8 * PERIOD, 16 * PERIOD, F0, 0)


def entries(levels):
    return [{"time": index * PERIOD, "amplitude": 0.0, "sp": level, "sn": level / 2, "outp": 0.0, "outn": 0.0}
            for index, level in enumerate(levels)]


def test_fine_recovery_inside_the_run():
    levels = 5e-3 * np.exp(-np.arange(60) * PERIOD / 100e-6)
    moment, extrapolated = fine_recovery(entries(levels), PERIOD)
    last = np.flatnonzero(levels > 1e-3)[-1]
    assert not extrapolated
    assert moment == pytest.approx((last + 1) * PERIOD)


@pytest.mark.parametrize("sign", [1, -1])
def test_fine_recovery_follows_the_decay(sign):
    tau = 40e-3
    index = np.arange(1, 81)
    levels = sign * 8e-3 * np.exp(-index * PERIOD / tau)
    moment, extrapolated = fine_recovery(entries(levels), PERIOD)
    assert extrapolated
    assert moment == pytest.approx(tau * np.log(8), rel=1e-3)


def test_fine_recovery_fails_when_the_level_walks_away():
    index = np.arange(1, 81)
    with pytest.raises(MeasureError):
        fine_recovery(entries(2e-3 * np.exp(index * PERIOD / 40e-3)), PERIOD)
