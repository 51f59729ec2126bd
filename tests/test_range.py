import numpy as np
import pytest

from measure import MeasureError
from measure.post import F0, OMEGA
from measure.range import compression_point, held_point, interpolation_error, level_windows, levels, main
from measure.wrdata import write
from tests.conftest import write_intended_state

PERIOD = 1 / F0
GRID = {"carrier_hz": F0, "jump_period": 8, "step_periods": 6, "level_count": 30, "lead": 0.75}


def charges(small=20e-15, jump=600e-15, step=25e-15, count=30):
    return np.array([small] + [jump + index * step for index in range(count)])


def knee(charge, onset=900e-15, scale=600e-15):
    # gain relative to the small signal: flat, then falling as a square past the onset
    return 1 - np.clip((charge - onset) / scale, 0, None) ** 2


def staircase(levels_charge, gain=knee, common=0.011, drift=None, points=90, grid=GRID):
    """Outputs, inputs and replica current of the deck for a charge per level, at 1 pF."""
    first, dwell, lead = grid["jump_period"], grid["step_periods"], grid["lead"]
    ends = [first + lead] + [first + level * dwell + lead for level in range(1, len(levels_charge))]
    # each level's last sample lies on its end, since a synthetic step is sharp where the deck's is not
    time = np.union1d(np.linspace(0, ends[-1] * PERIOD, int(ends[-1] * points) + 1), np.array(ends) * PERIOD)
    level = np.searchsorted(np.array(ends) * PERIOD, time, side="left").clip(0, len(levels_charge) - 1)
    charge = np.asarray(levels_charge)[level]
    swing = charge * gain(charge) / 1e-12
    carrier = np.cos(OMEGA * time)
    data = {
        "time": time,
        "outp": 1.49 + swing * carrier + common * np.sin(OMEGA * time),
        "outn": 1.48 - swing * carrier + common * np.sin(OMEGA * time),
        "idm": -2 * charge * OMEGA * np.sin(OMEGA * time),
    }
    inputs = 1.49 + (drift(time, charge) if drift else 0 * time)
    data["sp"] = inputs + 0.1 * np.sin(OMEGA * time)
    data["sn"] = inputs + 0.1 * np.sin(OMEGA * time)
    return data


def crossing(onset=900e-15, scale=600e-15, limit=0.01):
    return onset + scale * np.sqrt(limit)


def test_range_of_a_known_knee():
    data = staircase(charges())
    rows = levels(data["time"], data, level_windows(GRID), F0)
    point = compression_point(rows)
    expected = crossing()
    # between the levels the figure is a straight line across the square law
    assert point["charge"] == pytest.approx(expected, abs=2e-15)
    assert point["swing"] == pytest.approx(expected * 0.99 / 1e-12, abs=2e-3)
    assert rows[0]["gain"] == 1
    assert rows[0]["swing"] == pytest.approx(20e-3, rel=1e-3)
    assert interpolation_error(rows, point) < 5e-3


def test_common_mode_carrier_is_not_swing():
    data = staircase(charges(), common=0.05)
    rows = levels(data["time"], data, level_windows(GRID), F0)
    assert rows[5]["swing"] == pytest.approx(rows[5]["charge"] / 1e-12, rel=1e-4)
    assert rows[5]["outp"] > rows[5]["swing"]


def test_first_crossing_is_taken():
    rows = [{"charge": q, "swing": q * 1e12, "gain": gain, "shift": 0.0, "drift": 0.0}
            for q, gain in zip([20e-15, 1e-13, 2e-13, 3e-13, 4e-13], [1.0, 0.995, 0.985, 0.995, 0.97])]
    assert compression_point(rows)["charge"] == pytest.approx(1.5e-13)
    with pytest.raises(MeasureError, match="already"):
        compression_point([rows[0], rows[2]])
    with pytest.raises(MeasureError, match="ends before"):
        compression_point(rows[:2])


def test_interpolation_error_takes_the_larger_side():
    gains = [1.0, 0.999, 0.995, 0.9905, 0.98, 0.95, 0.94]
    rows = [{"charge": float(index), "swing": float(index), "gain": gain, "shift": 0.0, "drift": 0.0} for index, gain in enumerate(gains)]
    point = compression_point(rows)
    one = compression_point([rows[0]] + rows[1::2])["swing"]
    other = compression_point([rows[0]] + rows[2::2])["swing"]
    assert one != pytest.approx(other)
    assert interpolation_error(rows, point) == pytest.approx(max(abs(one - point["swing"]), abs(other - point["swing"])))


def test_held_range_from_the_input_drift():
    # inputs pumped up at a rate that grows with the charge: 1 mV/ms at 800 fC
    def drift(time, charge):
        rate = np.clip((charge - 700e-15) / 100e-15, 0, None)
        return rate * time
    data = staircase(charges(), drift=drift)
    rows = levels(data["time"], data, level_windows(GRID), F0)
    held = held_point(rows)
    assert held["charge"] == pytest.approx(800e-15, abs=1e-15)
    assert rows[10]["drift"] == pytest.approx((rows[10]["charge"] - 700e-15) / 100e-15, rel=1e-3)


def test_grid_without_room_fails():
    with pytest.raises(MeasureError, match="leaves no"):
        level_windows(GRID | {"step_periods": 2})


def deck_output(folder, data, grid=GRID):
    write(folder / "range.txt", {name: data[name] for name in ("time", "outp", "outn", "sp", "sn", "idm")})
    (folder / "grid.txt").write_text("".join(f"{name} = {value}\n" for name, value in grid.items()))
    write_intended_state(folder)


def drifting(time, charge):
    return np.clip((charge - 700e-15) / 100e-15, 0, None) * time


def test_entry_point_prints_and_writes_the_table(tmp_path, run_post):
    deck_output(tmp_path, staircase(charges(), drift=drifting))
    code, output = run_post(main, tmp_path)
    assert code == 0, output.err
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(figures["range_fc"]) == pytest.approx(crossing() * 1e15, abs=2)
    assert float(figures["range_v"]) == pytest.approx(crossing() * 0.99e12, abs=2e-3)
    table = (tmp_path / "range.csv").read_text().splitlines()
    assert table[0] == "charge_fc,swing_v,gain_rel,outp_v,outn_v,input_shift_mv,input_drift_mv_per_ms"
    assert len(table) == 32


@pytest.mark.parametrize("damage", ["no grid", "garbled", "short run", "wrong state"])
def test_entry_point_failures(tmp_path, run_post, damage):
    data = staircase(charges(), drift=drifting)
    deck_output(tmp_path, data)
    if damage == "no grid":
        (tmp_path / "grid.txt").unlink()
    elif damage == "garbled":
        text = (tmp_path / "range.txt").read_text().splitlines()
        text[40] = text[40].replace("e", "x", 1)
        (tmp_path / "range.txt").write_text("\n".join(text))
    elif damage == "short run":
        deck_output(tmp_path, {name: values[: len(values) // 2] for name, values in data.items()})
    else:
        (tmp_path / "state.txt").write_text("sp = 0.08\nsn = 0.08\noutp = 1.6\noutn = 1.67\nvres = 0.043\nsettle = 0.001\n")
    code, output = run_post(main, tmp_path)
    assert code == 1
    assert output.out == ""
    assert "measure.range:" in output.err
