import os
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.plots import configuration, ranked, read_electrodes, read_gain, read_loop, read_noise, read_samples, read_startup
from measure.wrdata import write

ROOT = Path(__file__).resolve().parents[1]
NOISE = ROOT / "tests" / "cases" / "noise"
STATE = {"sp": 1.485, "sn": 1.486, "outp": 1.485, "outn": 1.485, "vres": 0.043, "settle": 0.001}


def run_folder(folder, states=("state.txt",), log="Note: Dynamic gmin stepping completed\n", post="figure = 1\n"):
    folder.mkdir(parents=True, exist_ok=True)
    for name in states:
        (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in STATE.items()))
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(post)
    return folder


def gain_run(folder, gain=1.0, stop=7, **options):
    run_folder(folder, ("state.txt", "state_ac.txt"), **options)
    frequency = np.logspace(-6, stop, (stop + 6) * 20 + 1)
    qdm = 1e-13 * np.exp(0.3j) * np.ones_like(frequency)
    vd = -gain * qdm / 1e-12 * 1j * frequency / (20 + 1j * frequency)
    write(folder / "gain.txt", {"frequency": frequency, "vd": vd, "qdm": qdm, "cfb": np.full(frequency.size, 1e-12 + 0j)})
    return folder


def test_gain_in_mv_per_fc(tmp_path):
    frequency, gain = read_gain(gain_run(tmp_path))
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e7)
    assert gain[np.argmin(np.abs(frequency - 1e5))] == pytest.approx(1, rel=1e-6)
    assert gain[0] == pytest.approx(1 / np.sqrt(1 + 20**2), rel=1e-6)

    _, doubled = read_gain(gain_run(tmp_path, gain=2.0))
    assert doubled[-1] == pytest.approx(2, rel=1e-6)


@pytest.mark.parametrize(
    "options, state, reason",
    [
        ({"log": "Warning: Transient op started\n"}, {}, "Transient op started"),
        ({"log": "Error: timestep too small\n"}, {}, "timestep too small"),
        ({"post": "measure.gain: the charge gain is zero at some frequency\n"}, {}, "post.log: measure.gain"),
        ({}, {"settle": 3.3}, "held low"),
        ({"stop": 6}, {}, r"not 1 to 1e\+07 Hz"),
    ],
)
def test_failed_gain_run_is_not_drawn(tmp_path, options, state, reason):
    folder = gain_run(tmp_path, **options)
    if state:
        (folder / "state_ac.txt").write_text("".join(f"{key} = {value}\n" for key, value in (STATE | state).items()))
    with pytest.raises(MeasureError, match=reason):
        read_gain(folder)


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="is missing"):
        read_gain(tmp_path / "tt")
    run_folder(tmp_path, ("state_ac.txt",))
    with pytest.raises(MeasureError, match="cannot read .*state.txt"):
        read_gain(tmp_path)


def loop_run(folder, loop_gain, probe=1.0):
    # Tv = Ti = 2T + 1 makes the combined return ratio exactly T
    run_folder(folder, ("state.txt", "state_ac1.txt", "state_ac2.txt"))
    frequency = np.logspace(3, 9, 121)
    each = 2 * loop_gain(frequency) + 1
    vx1 = probe / (1 + each)
    columns = {
        "frequency": frequency,
        "vx1": vx1,
        "vo1": vx1 - probe,
        "it1": np.zeros(frequency.size, dtype=complex),
        "vx2": np.ones(frequency.size, dtype=complex),
        "vo2": np.ones(frequency.size, dtype=complex),
        "it2": each / (1 + each),
    }
    write(folder / "loop.txt", columns)
    return folder


def two_poles(frequency):
    return 1e3 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e8))


def test_loop_gives_the_return_ratio(tmp_path):
    frequency, loop_gain = read_loop(loop_run(tmp_path, two_poles))
    assert np.allclose(loop_gain, two_poles(frequency), rtol=1e-6, atol=0)

    with pytest.raises(MeasureError, match="reversed"):
        read_loop(loop_run(tmp_path, two_poles, probe=-1.0))


def values_csv(run, samples, extra=""):
    path = run / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist", "psrr,tt sample 1,0.2,mV/V,schematic", "cmrr,ss_hot sample 1,10,dB,schematic"]
    lines += [f"cmrr,tt sample {sample},{value},dB,schematic" for sample, value in samples]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_cmrr_samples(tmp_path):
    samples = [(sample, 60.0 + (sample * 7) % 31) for sample in range(1, 31)]
    values_csv(tmp_path, reversed(samples))
    found = read_samples(tmp_path, "cmrr", "tt", 30)
    assert found == dict(samples)
    assert ranked(found)[:2] == [9, 18] and ranked(found)[-1] == 22
    assert ranked(dict(samples))[:2] == [9, 18] and ranked(dict(samples))[-1] == 22

    values_csv(tmp_path, samples[:12] + samples[13:])
    with pytest.raises(MeasureError, match="holds 29 .*sample 13 is absent"):
        read_samples(tmp_path, "cmrr", "tt", 30)
    values_csv(tmp_path, samples, "cmrr,tt sample 4,61,dB,schematic\n")
    with pytest.raises(MeasureError, match="sample 4 appears twice"):
        read_samples(tmp_path, "cmrr", "tt", 30)
    values_csv(tmp_path, samples[:29] + [(30, "nan")])
    with pytest.raises(MeasureError, match="cmrr is nan"):
        read_samples(tmp_path, "cmrr", "tt", 30)
    values_csv(tmp_path, samples[:29] + [(30, "")])
    with pytest.raises(MeasureError, match="no number"):
        read_samples(tmp_path, "cmrr", "tt", 30)
    with pytest.raises(MeasureError, match="cannot read"):
        read_samples(tmp_path / "none", "cmrr", "tt", 30)


def test_configuration_names_corners_and_limit(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, rows = configuration("signoff/laggyrofront.toml")
    assert [corner["name"] for corner in corners] == ["tt", "ss_cold", "ss_hot", "ff_hot"]
    assert (rows["cmrr"]["min"], rows["cmrr"]["samples"]) == (40, 30)
    assert (rows["cmrr_c0"]["min"], rows["cmrr_c0"]["samples"]) == (50, 30)


def test_noise_case_reads():
    data = read_noise(NOISE / "tt.csv")
    assert data["frequency_hz"][0] == 1000 and data["frequency_hz"][-1] == 1e5
    assert data["spice_total_ac"][0] == pytest.approx(88.549)
    assert data["model_amp_ac"][-1] == pytest.approx(29.133)


@pytest.mark.parametrize(
    "edit, reason",
    [
        (lambda lines: ["frequency_hz,spice_total_ac,model_total_ac,model_amp_ac,spice_amp_ac"] + lines[1:], "header"),
        (lambda lines: lines[:4] + [lines[4].replace("36.661", "nan")] + lines[5:], "line 5: model_total_ac is nan"),
        (lambda lines: lines[:3] + [lines[3].rsplit(",", 1)[0]] + lines[4:], "line 4 has 4 fields"),
        (lambda lines: lines[:4] + [lines[4].replace("36.661", "-36.661")] + lines[5:], "is -36.661"),
        (lambda lines: lines[:-1], r"not 1e\+03 to 1e\+05 Hz"),
        (lambda lines: lines[:1], "no data rows"),
    ],
)
def test_garbled_noise_fails(tmp_path, edit, reason):
    lines = (NOISE / "tt.csv").read_text().splitlines()
    (tmp_path / "tt.csv").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError, match=reason):
        read_noise(tmp_path / "tt.csv")


def test_startup_lacking_a_signal_fails(tmp_path):
    run_folder(tmp_path)
    time = np.linspace(0, 1e-3, 11)
    write(tmp_path / "startup.txt", {name: time for name in ("time", "vres", "iref", "vcm", "vdd", "vd", "sp", "sn")})
    with pytest.raises(MeasureError, match="lacks column settle"):
        read_startup(tmp_path)


def plots(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.plots", *map(str, arguments)],
        cwd=ROOT,
        env=dict(os.environ, OPENBLAS_NUM_THREADS="1"),
        capture_output=True,
        text=True,
        timeout=120,
    )


def test_noise_plot_end_to_end(tmp_path):
    result = plots("--noise", NOISE, "--out", tmp_path, "noise")
    assert result.returncode == 0, result.stderr
    image = (tmp_path / "noise.png").read_bytes()
    assert image[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", image[16:24]) == (800, 500)
    assert len(image) < 100_000


def test_missing_corner_draws_nothing(tmp_path):
    shutil.copytree(NOISE, tmp_path / "noise")
    (tmp_path / "noise" / "ss_hot.csv").unlink()
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "gain.png").write_bytes(b"old")

    # the gain inputs are read first and fail, and the complete noise case is then never drawn
    result = plots("--noise", tmp_path / "noise", "--run", tmp_path / "none", "--out", tmp_path / "out", "gain", "noise")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "none/spec/gain/tt is missing" in result.stderr
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == ["gain.png"]
    assert (tmp_path / "out" / "gain.png").read_bytes() == b"old"

    result = plots("--noise", tmp_path / "noise", "--out", tmp_path / "out", "noise")
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "ss_hot.csv" in result.stderr
    assert not (tmp_path / "out" / "noise.png").exists()


ELECTRODES_HEADER = "bench,corner,mismatch,cmrr_c0_db,cicm_eff_pf,dc0_pct,prediction_db,release,input_offset_mv,result"


def electrodes_run(corner, mismatch, rejection, prediction, measured=None, result="completed"):
    measured = mismatch if measured is None else measured
    return f"electrodes,{corner},{mismatch:g},{rejection},138.4,{measured},{prediction},0.00078,3.35,{result}"


def electrodes_record(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runs.csv").write_text("\n".join([ELECTRODES_HEADER, *lines]) + "\n")
    return folder


GOOD_ELECTRODES = [
    electrodes_run("ff_hot", 5, 68.0, 68.1),
    electrodes_run("tt", 10, 62.8, 62.8),
    electrodes_run("tt", 0, 153.4, ""),
    electrodes_run("ff_hot", 0, 140.2, ""),
    electrodes_run("tt", 1, 82.8, 82.9),
]


def test_electrodes_curves_in_order_of_mismatch(tmp_path):
    curves = read_electrodes(electrodes_record(tmp_path, GOOD_ELECTRODES))
    assert set(curves) == {"tt", "ff_hot"}
    mismatch, rejection, prediction = curves["tt"]
    assert list(mismatch) == [0, 1, 10]
    assert list(rejection) == [153.4, 82.8, 62.8]
    assert np.isinf(prediction[0]) and list(prediction[1:]) == [82.9, 62.8]
    assert list(curves["ff_hot"][1]) == [140.2, 68.0]


@pytest.mark.parametrize(
    "lines, reason",
    [
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 1, "", "", result="no operating point")], "failed: no operating point"),
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 2, 70, 71, measured=0)], "mismatch is 0 %, not the swept 2 %"),
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 0, 150, 300)], "only there is none"),
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 5, 68, "")], "only there is none"),
        (GOOD_ELECTRODES + [electrodes_run("tt", 10, 62.9, 62.9)], "tt mismatch=10 appears twice"),
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 5, "high", 68)], "not a number"),
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 5, "nan", 68)], "not finite"),
        (GOOD_ELECTRODES + [electrodes_run("ss_cold", 0, 150, "")], "ss_cold has no run with mismatched electrodes"),
        ([], "holds no electrodes run"),
    ],
)
def test_failed_or_garbled_electrodes_record_fails(tmp_path, lines, reason):
    with pytest.raises(MeasureError, match=reason):
        read_electrodes(electrodes_record(tmp_path, lines))


def test_electrodes_record_lacking_a_column_or_a_file_fails(tmp_path):
    (tmp_path / "runs.csv").write_text("bench,corner,mismatch,cmrr_c0_db,dc0_pct,result\n")
    with pytest.raises(MeasureError, match="lacks column prediction_db"):
        read_electrodes(tmp_path)
    with pytest.raises(MeasureError, match="cannot read"):
        read_electrodes(tmp_path / "none")


def test_electrodes_plot_end_to_end(tmp_path):
    record = electrodes_record(tmp_path / "electrodes", GOOD_ELECTRODES)
    (tmp_path / "out").mkdir()
    result = plots("--electrodes", record, "--out", tmp_path / "out", "electrodes")
    assert result.returncode == 0, result.stderr
    image = (tmp_path / "out" / "electrodes.png").read_bytes()
    assert struct.unpack(">II", image[16:24]) == (800, 500)
    assert len(image) < 100_000

    electrodes_record(tmp_path / "electrodes", GOOD_ELECTRODES + [electrodes_run("tt_hot", 1, 80, 80)])
    result = plots("--electrodes", record, "--out", tmp_path / "out", "electrodes")
    assert result.returncode != 0
    assert "corner tt_hot" in result.stderr
