import numpy as np
import pytest

from measure import MeasureError
from measure.powerdown import PERIOD, edges, main, period_mean, powerdown_current, wake_time
from measure.wrdata import write

VDD = 3.3
RISE = 2e-3
FALL = 2.5e-3
END = 5.6e-3
TAU = 2e-6
STATE = "sp = 1.489\nsn = 1.490\noutp = 1.486\noutn = 1.486\nvres = 0.0435\nsettle = 0.001\n"


def pulse(time, rise=RISE, fall=FALL, edge=100e-9):
    up = np.clip((time - rise) / edge, 0, 1)
    down = np.clip((time - fall) / edge, 0, 1)
    return VDD * (up - down)


def settle_pulse(time, start, release):
    # high from start to release, as the settle timer drives it
    return np.where((time > start) & (time < release), VDD, 0.001)


def run_table(pd_current=2e-9, sp_offset=3e-3, sn_offset=1e-3, ripple=4e-3, vres_tau=TAU, wake_release=FALL + 0.9e-3):
    # the supply ramp, a settle release at 0.8 ms, power-down from 2 to 2.5 ms and the wake-up
    time = np.unique(np.concatenate((np.linspace(0, END, 56001), np.linspace(FALL, FALL + 40e-6, 4001))))
    vdd = VDD * np.clip(time / 10e-6, 0, 1)
    down = (time > RISE) & (time < FALL)
    after = np.maximum(time - FALL, 0)
    idd = np.where(down, pd_current, 430e-6)
    # a spike at each edge, which the window must leave out
    idd[(time > RISE) & (time < RISE + 20e-6)] = 1e-3
    idd[(time > FALL - 5e-6) & (time < FALL)] = 1e-3
    vres = np.where(time > FALL, 0.0435 * (1 - np.exp(-after / vres_tau)), np.where(down, 0.0, 0.0435))
    vcm = np.where(time > FALL, 1.486 * (1 - np.exp(-after / (2 * vres_tau))), np.where(down, 0.0, 1.486))
    carrier = ripple * np.sin(2 * np.pi * time / PERIOD)
    sp = np.where(time > FALL + 2e-3, 1.489 + sp_offset, 1.489) + carrier
    sn = np.where(time > FALL + 2e-3, 1.490 + sn_offset, 1.490) + carrier
    settle = np.maximum(settle_pulse(time, 5e-6, 0.8e-3), settle_pulse(time, FALL + 1e-6, wake_release))
    return {"time": time, "vdd": vdd, "idd": idd, "pd": pulse(time), "vres": vres, "vcm": vcm, "sp": sp, "sn": sn, "settle": settle}


def write_run(folder, table, state=STATE, log="No. of Data Rows : 12000\n"):
    write(folder / "powerdown.txt", table)
    (folder / "state.txt").write_text(state)
    (folder / "run.log").write_text(log)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def first_order_time(tau, length=END - FALL, tolerance=0.01):
    tail = np.exp(-length / tau)
    return -tau * np.log(tolerance * (1 - tail) + tail)


def test_edges_found_at_half_the_supply():
    time = np.linspace(0, END, 56001)
    rise, fall = edges(time, pulse(time), np.full(time.size, VDD))
    assert rise == pytest.approx(RISE + 50e-9, abs=1e-9)
    assert fall == pytest.approx(FALL + 50e-9, abs=1e-9)


def test_swapped_edges_fail():
    time = np.linspace(0, END, 56001)
    with pytest.raises(MeasureError, match="falls before it rises"):
        edges(time, VDD - pulse(time, RISE - 1e-3, FALL), np.full(time.size, VDD))
    with pytest.raises(MeasureError, match="not once each"):
        edges(time, np.zeros(time.size), np.full(time.size, VDD))


def test_current_window_leaves_both_edges_out():
    table = run_table(pd_current=2e-9)
    assert powerdown_current(table["time"], table["idd"], RISE, FALL) == pytest.approx(2e-9, rel=1e-9)
    with pytest.raises(MeasureError, match="too short"):
        powerdown_current(table["time"], table["idd"], FALL - 250e-6, FALL)


def test_period_mean_removes_the_carrier():
    time = np.linspace(0, 1e-3, 20001)
    means = period_mean(time, 0.2 + 0.05 * np.sin(2 * np.pi * time / PERIOD))
    assert np.all(np.isnan(means[time < PERIOD]))
    assert np.nanmax(np.abs(means - 0.2)) < 1e-6


def test_wake_time_counts_from_the_fall():
    table = run_table()
    moment = wake_time("t_ref_wake_us", "vres", table["time"], table["vres"], FALL, None)
    assert moment == pytest.approx(first_order_time(TAU), rel=2e-3)
    assert moment == pytest.approx(9.21e-6, rel=2e-3)


def test_known_figures(tmp_path, run_post):
    write_run(tmp_path, run_table())
    code, captured = run_post(main, tmp_path)
    assert code == 0, captured.err
    result = figures(captured.out)
    assert result["pd_current_ua"] == pytest.approx(0.002, rel=1e-3)
    assert result["wake_settle_mv"] == pytest.approx(3.0, abs=0.05)
    # pd crosses half the supply halfway through its 100 ns edge
    assert result["t_ref_wake_us"] == pytest.approx((first_order_time(TAU) - 50e-9) * 1e6, rel=2e-3)
    assert result["t_cm_wake_us"] == pytest.approx((first_order_time(2 * TAU) - 50e-9) * 1e6, rel=2e-3)
    assert result["wake_release_ms"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("sp_offset, sn_offset", [(3e-3, -6e-3), (-6e-3, 3e-3)])
def test_worse_input_either_way(tmp_path, run_post, sp_offset, sn_offset):
    write_run(tmp_path, run_table(sp_offset=sp_offset, sn_offset=sn_offset))
    code, captured = run_post(main, tmp_path)
    assert code == 0, captured.err
    assert figures(captured.out)["wake_settle_mv"] == pytest.approx(6.0, abs=0.05)


def test_wake_without_settle_mode_fails(tmp_path, run_post):
    write_run(tmp_path, run_table(wake_release=FALL + 2.5e-3))
    code, captured = run_post(main, tmp_path)
    assert code == 1 and captured.out == ""
    assert "later than the 2 ms" in captured.err


def test_dead_reference_reads_the_wake_up_length(tmp_path, run_post):
    table = run_table()
    table["vres"] = np.where(table["time"] > FALL, 1e-4, table["vres"])
    write_run(tmp_path, table)
    code, captured = run_post(main, tmp_path)
    assert code == 0
    assert figures(captured.out)["t_ref_wake_us"] == pytest.approx((END - FALL - 50e-9) * 1e6, rel=1e-6)
    assert "final vres 0.1 mV" in captured.err


def test_transient_operating_point_fails(tmp_path, run_post):
    write_run(tmp_path, run_table(), log="Note: Transient op started\n")
    code, captured = run_post(main, tmp_path)
    assert code == 1 and captured.out == ""
    assert "transient operating point" in captured.err


def test_missing_column_fails(tmp_path, run_post):
    table = run_table()
    del table["sn"]
    write_run(tmp_path, table)
    code, captured = run_post(main, tmp_path)
    assert code == 1 and captured.out == ""
    assert "lacks column sn" in captured.err


def test_garbled_value_fails(tmp_path, run_post):
    write_run(tmp_path, run_table())
    path = tmp_path / "powerdown.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[2] = "nan"
    lines[5] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, captured = run_post(main, tmp_path)
    assert code == 1 and captured.out == ""


def test_missing_state_fails(tmp_path, run_post):
    write_run(tmp_path, run_table(), state="sp = 1.489\n")
    code, captured = run_post(main, tmp_path)
    assert code == 1 and captured.out == ""
    assert "lacks" in captured.err
