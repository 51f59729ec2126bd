import numpy as np
import pytest

from measure import MeasureError
from measure.false_settle import entries, main
from measure.wrdata import write
from tests.conftest import write_intended_state


def pulses(starts, vdd=3.3, length=200e-6, total=4e-3, points=4001, release=0.8e-3):
    """Settle high from the start until the power-up release, then high again for each pulse."""
    time = np.linspace(0, total, points)
    settle = np.where(time < release, vdd, 0.001)
    for start in starts:
        settle[(time >= start) & (time < start + length)] = vdd
    return time, settle


def test_counts_each_entry_after_the_release_once():
    time, settle = pulses([1.5e-3, 2.5e-3, 3.5e-3])
    assert entries(settle, 3.3) == 3


def test_a_run_that_stays_released_counts_none():
    time, settle = pulses([])
    assert entries(settle, 3.3) == 0


def test_an_entry_right_after_the_release_counts():
    time, settle = pulses([0.9e-3])
    assert entries(settle, 3.3) == 1


def test_a_partial_rise_below_half_the_supply_is_not_an_entry():
    time, settle = pulses([], vdd=3.3)
    settle[(time > 2e-3) & (time < 2.2e-3)] = 1.5
    assert entries(settle, 3.3) == 0


def test_a_run_with_no_release_fails():
    time, settle = pulses([], release=5e-3)
    with pytest.raises(MeasureError):
        entries(settle, 3.3)


def test_post_prints_the_count(tmp_path, run_post):
    time, settle = pulses([1.5e-3, 3e-3])
    flat = np.full_like(time, 1.485)
    write(tmp_path / "settle.txt", {"time": time, "settle": settle, "vdd": np.full_like(time, 3.3),
                                    "sp": flat, "sn": flat, "outp": flat, "outn": flat, "tail": flat + 0.65})
    write_intended_state(tmp_path)
    code, output = run_post(main, tmp_path)
    assert code == 0
    assert "false_settle = 2" in output.out


def test_post_fails_on_a_missing_trace(tmp_path, run_post):
    write_intended_state(tmp_path)
    code, output = run_post(main, tmp_path)
    assert code != 0
