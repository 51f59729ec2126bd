import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.post import F0
from measure.sideband import main, sidebands
from measure.wrdata import write

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 2 * np.pi * F0
TONE = 2 * np.pi * 100


def time_grid(stop=50e-3, step=0.5e-6, seed=5):
    # mostly the maximum step, with a shorter one now and then as the simulator takes
    generator = np.random.default_rng(seed)
    steps = np.where(generator.uniform(size=int(stop / step * 1.1)) < 0.05, step * 0.3, step)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def output(time, lower=2e-6, upper=5e-6, halfway=0.0, beyond=0.0, onset=0.5e-3):
    start = np.exp(-time / onset)
    return (
        0.012 * (1 - start)
        + 0.204 * np.cos(CARRIER * time + 0.3) * (1 - start)
        + lower * np.cos((CARRIER - TONE) * time + 1.1)
        + upper * np.sin((CARRIER + TONE) * time - 0.4)
        + halfway * np.cos((CARRIER + TONE / 2) * time)
        + beyond * np.sin((CARRIER - 1.5 * TONE) * time)
        + 3e-5 * np.sin(TONE * time)
        + 0.01 * np.cos(2 * CARRIER * time)
    )


def supply(time, tone=0.01):
    return 3.3 + tone * np.sin(TONE * time)


def test_sidebands_of_known_amplitude():
    time = time_grid()
    result = sidebands(time, output(time), supply(time))
    assert result["carrier_mv"] == pytest.approx(204, rel=1e-4)
    assert result["tone_mv"] == pytest.approx(10, rel=1e-6)
    assert result["lower_uv_per_v"] == pytest.approx(200, rel=2e-3)
    assert result["upper_uv_per_v"] == pytest.approx(500, rel=2e-3)
    assert result["baseband_uv_per_v"] == pytest.approx(3000, rel=2e-3)
    assert result["window_ms"] == pytest.approx(40, rel=1e-9)
    assert result["floor_uv_per_v"] < 0.5
    assert result["change_pct"] < 0.5


def test_sidebands_are_referred_to_the_measured_tone():
    time = time_grid()
    result = sidebands(time, output(time, lower=1e-6, upper=1e-6), supply(time, tone=0.02))
    assert result["lower_uv_per_v"] == pytest.approx(50, rel=2e-3)
    assert result["upper_uv_per_v"] == pytest.approx(50, rel=2e-3)


def test_carrier_alone_leaves_no_sideband():
    time = time_grid()
    result = sidebands(time, output(time, lower=0, upper=0), supply(time))
    assert result["lower_uv_per_v"] < 0.5
    assert result["upper_uv_per_v"] < 0.5


def test_floor_reads_the_halfway_bins():
    time = time_grid()
    result = sidebands(time, output(time, halfway=3e-6, beyond=1e-6), supply(time))
    assert result["floor_uv_per_v"] == pytest.approx(300, rel=2e-3)
    assert result["upper_uv_per_v"] == pytest.approx(500, rel=2e-3)
    result = sidebands(time, output(time, halfway=1e-6, beyond=3e-6), supply(time))
    assert result["floor_uv_per_v"] == pytest.approx(300, rel=2e-3)
    assert result["lower_uv_per_v"] == pytest.approx(200, rel=2e-3)


def test_unsettled_carrier_raises_the_floor():
    time = time_grid()
    assert sidebands(time, output(time, onset=1e-3), supply(time))["floor_uv_per_v"] > 10


def test_growing_sideband_shows_as_change():
    time = time_grid()
    growing = output(time) + 4e-6 * (time / 50e-3) * np.sin((CARRIER + TONE) * time - 0.4)
    result = sidebands(time, growing, supply(time))
    assert result["change_pct"] > 10
    assert sidebands(time, output(time), supply(time))["change_pct"] < 0.5


def test_window_takes_whole_pairs_of_periods_after_settling():
    time = time_grid(stop=89e-3)
    result = sidebands(time, output(time), supply(time))
    assert result["window_ms"] == pytest.approx(40, rel=1e-9)
    assert sidebands(time, output(time), supply(time), settle=5e-3)["window_ms"] == pytest.approx(80, rel=1e-9)


def test_short_run_coarse_steps_or_no_tone_fail():
    time = time_grid(stop=49e-3)
    with pytest.raises(MeasureError, match="too short"):
        sidebands(time, output(time), supply(time))
    time = time_grid()
    with pytest.raises(MeasureError, match="carries"):
        sidebands(time, output(time), supply(time, tone=0))
    coarse = np.linspace(0, 50e-3, 50001)
    with pytest.raises(MeasureError, match="time step"):
        sidebands(coarse, output(coarse), supply(coarse))


def bench_folder(folder, time=None, names=("time", "vd", "supply")):
    (folder / "state.txt").write_text(
        "sp = 1.485\nsn = 1.486\noutp = 1.485\noutn = 1.485\nvres = 0.043\nsettle = 0.001\n"
    )
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    if time is not None:
        columns = {"time": time, "vd": output(time), "supply": supply(time)}
        write(folder / "sideband.txt", {name: columns[name] for name in names})


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as exit:
        main([])
    return exit.value.code, capsys.readouterr()


def test_post_prints_the_figures(tmp_path):
    bench_folder(tmp_path, time_grid())
    result = subprocess.run(
        [sys.executable, "-m", "measure.sideband"],
        cwd=ROOT,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), OPENBLAS_NUM_THREADS="1"),
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(values) == [
        "carrier_mv",
        "tone_mv",
        "lower_uv_per_v",
        "upper_uv_per_v",
        "floor_uv_per_v",
        "change_pct",
        "baseband_uv_per_v",
        "window_ms",
    ]
    assert float(values["lower_uv_per_v"]) == pytest.approx(200, rel=2e-3)
    assert float(values["upper_uv_per_v"]) == pytest.approx(500, rel=2e-3)


def test_post_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, capsys):
    bench_folder(tmp_path)
    code, captured = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and captured.out == "" and "cannot read" in captured.err

    bench_folder(tmp_path, time_grid(), names=("time", "vd"))
    code, captured = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and "lacks column supply" in captured.err

    lines = (tmp_path / "sideband.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "sideband.txt").write_text("\n".join(lines) + "\n")
    code, captured = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and "not a number" in captured.err

    bench_folder(tmp_path, time_grid())
    (tmp_path / "run.log").write_text("Warning: Transient op started\n")
    code, captured = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and "transient operating point" in captured.err
