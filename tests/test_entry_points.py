import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.post import F0, OMEGA
from measure.wrdata import write

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / F0


@pytest.fixture
def post(monkeypatch, capsys):
    # every module runs once as python3 -m in a child process; other cases call its main() in this one
    def launch(module, folder, *arguments, environment=None, external=False):
        settled_state(folder)
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.delenv("MEASURE_PERIODS", raising=False)
        for name, value in (environment or {}).items():
            monkeypatch.setenv(name, value)
        if external:
            return subprocess.run(
                [sys.executable, "-m", f"measure.{module}", *arguments],
                cwd=ROOT,
                env=dict(os.environ, OPENBLAS_NUM_THREADS="1"),
                capture_output=True,
                text=True,
                timeout=60,
            )
        code = 0
        try:
            importlib.import_module(f"measure.{module}").main(list(arguments))
        except SystemExit as exit:
            code = exit.code
        captured = capsys.readouterr()
        return subprocess.CompletedProcess(module, code, captured.out, captured.err)

    return launch


def settled_state(folder, **values):
    # the operating point that every bench with an op leaves beside its data
    state = {"sp": 1.485, "sn": 1.486, "outp": 1.485, "outn": 1.485, "vres": 0.043, "settle": 0.001} | values
    # and the same state solved again after each small-signal analysis
    for name in ("state.txt", "state_ac.txt", "state_ac1.txt", "state_ac2.txt"):
        if not (folder / name).exists() or values:
            (folder / name).write_text("".join(f"{key} = {value}\n" for key, value in state.items()))
    if not (folder / "run.log").exists():
        (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([a-z_]+) = (\S+)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    return values


def failed(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def gain_data(folder, gain=1.0, corner=20.0, names=("frequency", "vd", "qdm", "cfb")):
    frequency = np.logspace(-6, 7, 261)
    qdm = 1e-13 * np.exp(0.3j) * np.ones_like(frequency)
    vd = -gain * qdm / 1e-12 * 1j * frequency / (corner + 1j * frequency)
    columns = {"frequency": frequency, "vd": vd, "qdm": qdm, "cfb": np.full(frequency.size, 1e-12 + 1e-17j)}
    write(folder / "gain.txt", {name: columns[name] for name in names})


def test_gain(tmp_path, post):
    gain_data(tmp_path)
    values = figures(post("gain", tmp_path, external=True))
    assert list(values) == ["err_pct", "fp_khz"]
    assert values["err_pct"] == pytest.approx(0, abs=1e-4)
    assert values["fp_khz"] == pytest.approx(0.02, rel=1e-3)

    gain_data(tmp_path, gain=2.0)
    assert figures(post("gain", tmp_path))["err_pct"] == pytest.approx(100, abs=1e-4)


def test_gain_failures(tmp_path, post):
    failed(post("gain", tmp_path, external=True), "cannot read")
    gain_data(tmp_path, names=("frequency", "vd", "qdm"))
    failed(post("gain", tmp_path), "lacks column cfb")
    gain_data(tmp_path, corner=1e-9)
    failed(post("gain", tmp_path), "within 3 dB")
    (tmp_path / "gain.txt").write_text((ROOT / "tests/cases/gain_nan.txt").read_text())
    failed(post("gain", tmp_path), "qdm is nan")
    result = subprocess.run(
        [sys.executable, "-m", "measure.gain"],
        cwd=ROOT,
        env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"} | {"OPENBLAS_NUM_THREADS": "1"},
        capture_output=True,
        text=True,
        timeout=60,
    )
    failed(result, "SIGNOFF_DIR is not set")


def tran_data(folder, periods=10, gain=1.02, idd_sign=1):
    generator = np.random.default_rng(3)
    steps = generator.uniform(0.2, 1.0, int(periods * 100)) * PERIOD / 40
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < periods * PERIOD]
    charge = 1e-13 * np.sin(OMEGA * time) + 2e-14 * np.cos(2 * OMEGA * time)
    columns = {
        "time": time,
        "vd": 0.05 - gain * charge / 0.95e-12 + np.where(time < PERIOD, 0.3, 0),
        "idm": OMEGA * 1e-13 * np.cos(OMEGA * time) - 2 * OMEGA * 2e-14 * np.sin(2 * OMEGA * time),
        "vcfb": 0.1 * np.sin(OMEGA * time),
        "icfb": 0.95e-12 * 0.1 * OMEGA * np.cos(OMEGA * time),
        "vdd": np.full(time.size, 3.3),
        "idd": idd_sign * (4e-4 + 5e-5 * np.sin(2 * OMEGA * time)),
        "ifbp": 1e-10 * (0.05 * np.sin(OMEGA * time) + 0.004),
        "ifbn": 1e-10 * (0.05 * np.cos(OMEGA * time) - 0.002),
        "vabp": 0.05 * np.sin(OMEGA * time),
        "vabn": 0.05 * np.cos(OMEGA * time),
    }
    write(folder / "tran.txt", columns)


def test_tran(tmp_path, post):
    tran_data(tmp_path)
    values = figures(post("tran", tmp_path, external=True))
    assert list(values) == ["gain_err_pct", "p_mw", "dc_shift_mv"]
    assert values["gain_err_pct"] == pytest.approx(2, abs=0.02)
    assert values["dc_shift_mv"] == pytest.approx(4, abs=0.05)
    assert values["p_mw"] == pytest.approx(1.32, rel=1e-4)
    assert figures(post("tran", tmp_path, "--periods", "9"))["gain_err_pct"] == pytest.approx(2, abs=0.02)


def test_tran_on_ngspice_output(tmp_path, post, ngspice_case):
    # tran_ngspice.cir: vd is -1.03 times the voltage on 1 pF charged by idm, the spare is 1 pF driven
    # with 0.2 V, and the element is 10 Gohm carrying 0.3 pA more than its voltage gives
    (tmp_path / "tran.txt").write_text(ngspice_case("tran_ngspice").read_text())
    values = figures(post("tran", tmp_path))
    assert values["gain_err_pct"] == pytest.approx(3, abs=0.01)
    assert values["p_mw"] == pytest.approx(1.32, rel=1e-4)
    assert values["dc_shift_mv"] == pytest.approx(3, abs=0.05)


def test_tran_failures(tmp_path, post):
    tran_data(tmp_path, periods=3.5)
    failed(post("tran", tmp_path, external=True), "shorter than 4 periods")
    tran_data(tmp_path, periods=6)
    failed(post("tran", tmp_path, environment={"MEASURE_PERIODS": "7"}), "shorter than 7 periods")
    failed(post("tran", tmp_path, "--periods", "7"), "shorter than 7 periods")
    tran_data(tmp_path, idd_sign=-1)
    failed(post("tran", tmp_path), "not positive")
    (tmp_path / "tran.txt").write_text((ROOT / "tests/cases/tran_truncated.txt").read_text())
    failed(post("tran", tmp_path), "line 5 has 3 fields")


def startup_data(folder, length=3e-3, vdd_final=3.3, iref_final=10e-6, iref_peak=None, vcm_final=None, vcm_wobble=0.0,
                 input_step=0.004, vd_end=1e-4):
    time = np.concatenate((np.linspace(0, 60e-6, 6001), np.linspace(60e-6, length, 3001)[1:]))
    ramp = np.minimum(time / 10e-6, 1)
    rise = 1 - np.exp(-np.maximum(time - 4e-6, 0) / 1.5e-6)
    iref = iref_final * rise
    if iref_peak is not None:
        # an overshoot well before the end, so only the final value tells the run's state
        iref = iref + (iref_peak - iref_final) * np.exp(-((time - 20e-6) / 3e-6) ** 2)
    if vcm_final is None:
        vcm_final = 0.45 * vdd_final
    # the inputs follow the outputs until the release at 1 ms, then sit input_step away and decay
    release = np.where(time > 1e-3, input_step * np.exp(-(time - 1e-3) / 0.04), 0)
    columns = {
        "time": time,
        "vres": 0.25 * rise,
        "iref": iref,
        "vcm": vcm_final * (1 - np.exp(-time / 3e-6)) * (1 + vcm_wobble * np.sin(2 * np.pi * time / 6e-6)),
        "vdd": vdd_final * ramp,
        "vd": np.where(time > 1e-3, vd_end, 0),
        "settle": np.where(time < 1e-3, 3.3 * np.minimum(time / 20e-6, 1), 0),
        "sp": vcm_final * (1 - np.exp(-time / 3e-6)) + release,
        "sn": vcm_final * (1 - np.exp(-time / 3e-6)) - 0.5 * release,
    }
    write(folder / "startup.txt", columns)
    settled_state(folder, sp=vcm_final, sn=vcm_final, outp=vcm_final, outn=vcm_final)


def test_startup(tmp_path, post):
    startup_data(tmp_path)
    result = post("startup", tmp_path, external=True)
    values = figures(result)
    assert list(values) == ["t_ref_us", "t_cm_us", "input_settle_mv", "release_offset_mv"]
    assert values["t_ref_us"] == pytest.approx(4 + 1.5 * np.log(100), abs=0.02)
    assert values["t_cm_us"] == pytest.approx(3 * np.log(100), abs=0.02)
    # the worst input after 2.01 ms is sp, 4 mV decayed over 1.01 ms of a 40 ms time constant
    assert values["input_settle_mv"] == pytest.approx(4 * np.exp(-1.01e-3 / 0.04), abs=0.002)
    assert values["release_offset_mv"] == pytest.approx(0.1, abs=1e-6)
    assert result.stderr == ""


def start_up_only(result, reason):
    # the failing signal reads as the run's length, and the release figures are left out
    values = figures(result)
    assert reason in result.stderr
    return values


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("percent, passes", [(1.5, True), (2.5, False)])
def test_common_mode_window_at_low_supply(tmp_path, post, side, percent, passes):
    startup_data(tmp_path, vdd_final=3.0, vcm_final=0.45 * 3.0 * (1 + side * percent / 100))
    result = post("startup", tmp_path)
    if passes:
        assert figures(result)["t_cm_us"] == pytest.approx(3 * np.log(100), abs=0.02)
    else:
        values = start_up_only(result, "more than 2 % from 0.45 vdd = 1.35 V")
        assert values["t_cm_us"] == pytest.approx(3000, abs=1e-6)
        assert values["t_ref_us"] == pytest.approx(4 + 1.5 * np.log(100), abs=0.02)


@pytest.mark.parametrize(
    "settings, passes",
    [
        ({"iref_final": 10e-6, "iref_peak": 14e-6}, True),
        ({"iref_final": 14e-6, "iref_peak": 10e-6}, False),
        ({"iref_final": 6e-6, "iref_peak": 10e-6}, False),
    ],
)
def test_reference_window_takes_the_final_value(tmp_path, post, settings, passes):
    startup_data(tmp_path, **settings)
    result = post("startup", tmp_path)
    if passes:
        assert figures(result)["t_ref_us"] == pytest.approx(4 + 1.5 * np.log(100), abs=0.05)
        assert result.stderr == ""
    else:
        assert start_up_only(result, "lies outside 7 to 13 uA")["t_ref_us"] == pytest.approx(3000, abs=1e-6)


def test_startup_failures(tmp_path, post):
    startup_data(tmp_path, vcm_wobble=0.05)
    values = start_up_only(post("startup", tmp_path, external=True), "vcm does not stay within 1 %")
    assert values["t_cm_us"] == pytest.approx(3000, abs=1e-6)

    startup_data(tmp_path, length=1.5e-3)
    values = start_up_only(post("startup", tmp_path), "before the inputs are judged")
    assert list(values) == ["t_ref_us", "t_cm_us"]

    startup_data(tmp_path)
    rows = (tmp_path / "startup.txt").read_text().splitlines()
    column = rows[0].split().index("settle")
    held = [rows[0]] + [" ".join("3.3" if index == column else f for index, f in enumerate(line.split())) for line in rows[1:]]
    (tmp_path / "startup.txt").write_text("\n".join(held) + "\n")
    assert list(start_up_only(post("startup", tmp_path), "release is not in the run")) == ["t_ref_us", "t_cm_us"]

    startup_data(tmp_path)
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    assert list(start_up_only(post("startup", tmp_path), "transient operating point")) == ["t_ref_us", "t_cm_us"]
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    (tmp_path / "startup.txt").write_text(" time vres iref vcm\n 0 0 0 0\n 1e-6 0 0 0\n")
    failed(post("startup", tmp_path), "lacks column vdd")


def two_pole_loop(frequency, gain=1e4, first=1e3, second=3e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def loop_data(folder, reversed_probe=False):
    frequency = np.logspace(0, 9, 181)
    loop_gain = two_pole_loop(frequency)
    # a two-port with unit self admittances and no reverse path gives exactly this T
    total = 2 + 2 * loop_gain
    vx1 = 1 / total
    vo1 = vx1 + 1 if reversed_probe else vx1 - 1
    columns = {
        "frequency": frequency,
        "vx1": vx1,
        "vo1": vo1,
        "it1": -1 / total,
        "vx2": 1 / total,
        "vo2": 1 / total,
        "it2": (1 + 2 * loop_gain) / total,
    }
    write(folder / "loop.txt", columns)


def test_loop(tmp_path, post):
    loop_data(tmp_path)
    values = figures(post("loop", tmp_path, external=True))
    assert list(values) == ["pm_deg", "ugf_mhz", "t_carrier"]
    poles = 1e3**2 + 3e6**2
    unity = np.sqrt((np.sqrt(poles**2 + 4 * (1e4**2 - 1) * (1e3 * 3e6) ** 2) - poles) / 2)
    assert abs(two_pole_loop(unity)) == pytest.approx(1, rel=1e-9)
    margin = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 3e6))
    assert values["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert values["t_carrier"] == pytest.approx(abs(two_pole_loop(F0)), rel=2e-3)


def test_loop_failures(tmp_path, post):
    loop_data(tmp_path, reversed_probe=True)
    failed(post("loop", tmp_path, external=True), "reversed")
    (tmp_path / "loop.txt").write_text(" frequency vx1 vx1\n 1 0.5 0\n 2 0.5 0\n")
    failed(post("loop", tmp_path), "lacks column vo1")


def test_guards_against_empty_signals(tmp_path, post):
    # zero charge and zero gain
    gain_data(tmp_path)
    data = (tmp_path / "gain.txt").read_text().splitlines()
    zeroed = [data[0]] + [" ".join(fields[:3] + ["0", "0"] + fields[5:]) for fields in (line.split() for line in data[1:])]
    (tmp_path / "gain.txt").write_text("\n".join(zeroed) + "\n")
    failed(post("gain", tmp_path), "qdm is zero")
    gain_data(tmp_path, gain=0.0)
    failed(post("gain", tmp_path), "charge gain is zero")

    # a loop whose return ratio comes out infinite, and a missing component at f0
    loop_data(tmp_path)
    rows = (tmp_path / "loop.txt").read_text().splitlines()
    header = rows[0].split()
    column = header.index("it2")
    broken = [rows[0]] + [" ".join(f if index not in (column, column + 1) else ("1" if index == column else "0") for index, f in enumerate(line.split())) for line in rows[1:]]
    (tmp_path / "loop.txt").write_text("\n".join(broken) + "\n")
    failed(post("loop", tmp_path), "zero or infinite")

    tran_data(tmp_path)
    rows = (tmp_path / "tran.txt").read_text().splitlines()
    column = rows[0].split().index("vcfb")
    flat = [rows[0]] + [" ".join("0" if index == column else f for index, f in enumerate(line.split())) for line in rows[1:]]
    (tmp_path / "tran.txt").write_text("\n".join(flat) + "\n")
    failed(post("tran", tmp_path), "no component at f0")

    # fewer than one period
    tran_data(tmp_path)
    failed(post("tran", tmp_path, "--periods", "0"), "at least 1 is needed")
