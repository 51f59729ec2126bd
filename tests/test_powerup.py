import csv

import numpy as np
import pytest

from measure import MeasureError
from measure.powerup import band_entry, distance_table, main
from measure.startup import release_time
from measure.wrdata import write

TAU = 0.8e-3
RELEASE = 1.1e-3
FINAL = {"sp": 1.482, "sn": 1.487}


def powerup_data(folder, length=10e-3, sp_step=0.2, sn_step=-0.05, state=None, log="Note: Dynamic gmin stepping completed\n"):
    time = np.concatenate((np.linspace(0, 20e-6, 201), np.linspace(20e-6, length, 4001)[1:]))
    # the inputs rise with the supply, then leave their final dc at the release and decay back
    after = time >= RELEASE
    decay = np.where(after, np.exp(-(time - RELEASE) / TAU), 0)
    ramp = np.minimum(time / 10e-6, 1)
    columns = {
        "time": time,
        "vdd": 3.3 * ramp,
        "settle": np.where(after, 0.0, 3.3 * ramp),
        "sp": FINAL["sp"] * ramp + sp_step * decay,
        "sn": FINAL["sn"] * ramp + sn_step * decay,
        "outp": np.full(time.size, 1.485),
        "outn": np.full(time.size, 1.485),
    }
    write(folder / "powerup.txt", columns)
    values = {"sp": FINAL["sp"], "sn": FINAL["sn"], "outp": 1.485, "outn": 1.485, "vres": 0.043, "settle": 0.001}
    values |= state or {}
    (folder / "state.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    (folder / "run.log").write_text(log)


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        main([])
        code = 0
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def test_band_entry_of_a_decay():
    time = np.linspace(0, 10e-3, 20001)
    distance = 0.1 * np.exp(-time / TAU)
    assert band_entry(time, distance, 1e-3) == pytest.approx(TAU * np.log(100), rel=1e-4)
    assert band_entry(time, -distance, 10e-3) == pytest.approx(TAU * np.log(10), rel=1e-4)
    assert band_entry(time, np.full(time.size, 1e-4), 1e-3) == 0


def test_band_entry_takes_the_last_excursion():
    time = np.linspace(0, 10e-3, 10001)
    distance = 0.1 * np.exp(-time / TAU)
    distance[(time > 6e-3) & (time < 6.5e-3)] = -0.02
    assert band_entry(time, distance, 10e-3) == pytest.approx(6.5e-3, abs=2e-6)


def test_band_entry_fails_outside_at_the_end():
    time = np.linspace(0, 10e-3, 101)
    with pytest.raises(MeasureError, match="still 2 mV"):
        band_entry(time, np.full(time.size, -2e-3), 1e-3)


def test_release_time():
    time = np.linspace(0, 3e-3, 3001)
    settle = np.where(time < 1.2e-3, 3.3, 0.2)
    assert release_time(time, settle) == pytest.approx(1.2e-3, abs=1e-6)
    with pytest.raises(MeasureError, match="release is not in the run"):
        release_time(time, np.full(time.size, 3.3))


def test_distance_table():
    time = np.linspace(0, 8e-3, 801)
    moments, columns = distance_table(time, [time * 2, -time])
    assert moments == [0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 8e-3]
    assert columns[0][3] == pytest.approx(4e-3)
    assert columns[1][5] == pytest.approx(-8e-3)
    with pytest.raises(MeasureError, match="before 5 ms"):
        distance_table(time[:400], [time[:400]])


@pytest.mark.parametrize("sp_step, sn_step", [(0.2, -0.05), (0.05, -0.2)])
def test_post_takes_the_worse_input(tmp_path, monkeypatch, capsys, sp_step, sn_step):
    powerup_data(tmp_path, sp_step=sp_step, sn_step=sn_step)
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert list(figures) == ["release_ms", "settle10_ms", "settle1_ms", "end_mv"]
    assert figures["release_ms"] == pytest.approx(RELEASE * 1e3, abs=0.003)
    # 200 mV decays to 10 mV after ln 20 time constants and to 1 mV after ln 200
    assert figures["settle10_ms"] == pytest.approx((RELEASE + TAU * np.log(20)) * 1e3, abs=0.003)
    assert figures["settle1_ms"] == pytest.approx((RELEASE + TAU * np.log(200)) * 1e3, abs=0.003)
    assert figures["end_mv"] == pytest.approx(200 * np.exp(-(10e-3 - RELEASE) / TAU), rel=1e-3)

    with open(tmp_path / "powerup.csv") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["time_ms", "sp_mv", "sn_mv"]
    assert [float(row[0]) for row in rows[1:]] == [0.2, 0.5, 1, 2, 5, 10]
    at_two = np.exp(-(2e-3 - RELEASE) / TAU)
    assert float(rows[4][1]) == pytest.approx(sp_step * 1e3 * at_two, rel=1e-3)
    assert float(rows[4][2]) == pytest.approx(sn_step * 1e3 * at_two, rel=1e-3)


def test_post_failures(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "cannot read" in error

    powerup_data(tmp_path, log="Note: Transient op started\n")
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "transient operating point" in error

    powerup_data(tmp_path, length=4e-3)
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "before 5 ms" in error

    # the operating point 5 mV from where the run ends
    powerup_data(tmp_path, state={"sp": FINAL["sp"] + 0.005})
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "still 4.997 mV" in error and "outside 1 mV" in error

    powerup_data(tmp_path)
    rows = (tmp_path / "powerup.txt").read_text().splitlines()
    rows[7] = rows[7].replace(rows[7].split()[3], "garbled", 1)
    (tmp_path / "powerup.txt").write_text("\n".join(rows) + "\n")
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "'garbled' is not a number" in error

    powerup_data(tmp_path, state={"settle": 3.2})
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and "still held low" in error
