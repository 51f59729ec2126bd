import numpy as np
import pytest

from measure import MeasureError
from measure.settlestep import STEP_TIME, check_log, check_settle_mode, measure, overshoot_pct
from measure.wrdata import write

TIME = np.linspace(0.25e-3, 0.4e-3, 30001)
NATURAL = 2 * np.pi * 1e6


def second_order(zeta, size=0.0135, base=1.485):
    elapsed = np.clip(TIME - STEP_TIME, 0, None)
    damped = NATURAL * np.sqrt(1 - zeta**2)
    envelope = np.exp(-zeta * NATURAL * elapsed)
    response = 1 - envelope * (np.cos(damped * elapsed) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * elapsed))
    return base + size * response


def expected(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


@pytest.mark.parametrize("zeta", [0.3, 0.55, 0.8])
def test_second_order_overshoot(zeta):
    assert overshoot_pct("vcm", TIME, second_order(zeta)) == pytest.approx(expected(zeta), rel=1e-3)


def test_falling_step_reads_the_same():
    rising = overshoot_pct("vcm", TIME, second_order(0.4, size=0.0135))
    falling = overshoot_pct("vcm", TIME, second_order(0.4, size=-0.0135))
    assert falling == pytest.approx(rising, rel=1e-6)
    assert rising == pytest.approx(expected(0.4), rel=1e-3)


def test_first_order_has_none():
    elapsed = np.clip(TIME - STEP_TIME, 0, None)
    assert overshoot_pct("vcm", TIME, 1.485 + 0.0135 * (1 - np.exp(-elapsed / 1e-6))) == 0


def test_no_step_fails():
    with pytest.raises(MeasureError, match="too little"):
        overshoot_pct("vcm", TIME, second_order(0.5, size=0.0002))


def test_unsettled_response_fails():
    ringing = second_order(0.5) + 0.01 * np.sin(2 * np.pi * 1e5 * TIME)
    with pytest.raises(MeasureError, match="not settled"):
        overshoot_pct("vcm", TIME, ringing)


def test_short_run_fails():
    short = TIME < 0.31e-3
    with pytest.raises(MeasureError, match="does not hold the step"):
        overshoot_pct("vcm", TIME[short], second_order(0.5)[short])


def test_released_settle_fails():
    vdd = np.full_like(TIME, 3.3)
    settle = np.where(TIME < 0.35e-3, 3.3, 0.01)
    vres = np.full_like(TIME, 0.045)
    with pytest.raises(MeasureError, match="settle falls"):
        check_settle_mode(TIME, settle, vdd, vres)
    with pytest.raises(MeasureError, match="reference"):
        check_settle_mode(TIME, np.full_like(TIME, 3.3), vdd, np.full_like(TIME, 0.001))
    check_settle_mode(TIME, np.full_like(TIME, 3.3), vdd, vres)


def test_aborted_run_fails(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n")
    with pytest.raises(MeasureError, match="did not run through"):
        check_log(tmp_path / "run.log")
    with pytest.raises(MeasureError, match="cannot read"):
        check_log(tmp_path / "missing.log")


def test_entry_point(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    columns = {
        "time": TIME,
        "vdd": np.full_like(TIME, 3.3),
        "vcm": second_order(0.55),
        "vicm": second_order(0.8),
        "vd": np.zeros_like(TIME),
        "inj": np.full_like(TIME, 1.6),
        "vres": np.full_like(TIME, 0.045),
        "settle": np.full_like(TIME, 3.3),
    }
    write(tmp_path / "settlestep.txt", columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = dict(measure(None))
    assert figures["cm_overshoot_pct"] == pytest.approx(expected(0.55), rel=1e-3)
    assert figures["icm_overshoot_pct"] == pytest.approx(expected(0.8), rel=1e-3)

    del columns["vicm"]
    write(tmp_path / "settlestep.txt", columns)
    with pytest.raises(MeasureError, match="lacks column vicm"):
        measure(None)
