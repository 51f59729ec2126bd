import csv

import numpy as np
import pytest

from measure.leakage import COLUMNS, RESULT, main
from measure.wrdata import write

COMMON = 1.485


def state_text(sp, sn, settle=0.001):
    values = {"sp": COMMON + sp, "sn": COMMON + sn, "outp": COMMON + 0.01, "outn": COMMON - 0.01, "vres": 0.043, "settle": settle}
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def leakage_run(folder, sp=0.02, sn=-0.03, gain=1.02, moved=0.0, log="Note: Dynamic gmin stepping completed\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.txt").write_text(state_text(sp, sn))
    (folder / "state_ac.txt").write_text(state_text(sp + moved, sn))
    (folder / "run.log").write_text(log)

    frequency = np.logspace(-6, 7, 261)
    qdm = 1e-13 * np.exp(0.3j) * np.ones_like(frequency)
    cfb = np.full(frequency.size, 1.1e-12 + 1e-17j)
    vd = -gain * qdm / cfb * 1j * frequency / (20 + 1j * frequency)
    write(folder / "gain.txt", {"frequency": frequency, "vd": vd, "qdm": qdm, "cfb": cfb})

    time = np.linspace(0, 3e-3, 301)
    write(folder / "powerup.txt", {"time": time, "settle": np.zeros(time.size), "sp": COMMON + 0.004 * time / 3e-3,
                                   "sn": np.full(time.size, COMMON - 0.002), "outp": np.full(time.size, COMMON),
                                   "outn": np.full(time.size, COMMON)})


def run_main(arguments, capsys):
    try:
        main(arguments)
        code = 0
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code, out, error = run_main([], capsys)
    figures = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return code, figures, error


def result(folder):
    with open(folder / RESULT, newline="") as handle:
        return next(csv.DictReader(handle))


@pytest.mark.parametrize("sp, sn, shift", [(0.02, -0.03, 30), (0.04, -0.03, 40)])
def test_run(tmp_path, monkeypatch, capsys, sp, sn, shift):
    leakage_run(tmp_path, sp=sp, sn=sn)
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert list(figures) == ["sp_mv", "sn_mv", "shift_mv", "vd_mv", "err_pct"]
    assert figures["vd_mv"] == pytest.approx(20)
    assert figures["sp_mv"] == pytest.approx(sp * 1e3)
    assert figures["sn_mv"] == pytest.approx(sn * 1e3)
    assert figures["shift_mv"] == pytest.approx(shift)
    assert figures["err_pct"] == pytest.approx(2, abs=1e-3)
    row = result(tmp_path)
    assert row["state"] == "operating point"
    assert float(row["powerup_sp_mv"]) == pytest.approx(4)
    assert float(row["powerup_sn_mv"]) == pytest.approx(-2)


def test_run_without_operating_point(tmp_path, monkeypatch, capsys):
    cases = [
        ({"log": "Note: Transient op started\n"}, "transient operating point"),
        ({"log": "doAnalyses: OP:  Timestep too small; trouble with node\n"}, "timestep too small"),
        ({"moved": 0.005}, "moved an input by 5 mV"),
    ]
    for settings, reason in cases:
        leakage_run(tmp_path, **settings)
        code, figures, error = run_post(tmp_path, monkeypatch, capsys)
        assert code != 0 and not figures and reason in error
        assert result(tmp_path)["state"].startswith("no operating point") and reason in result(tmp_path)["state"]


def test_run_failures(tmp_path, monkeypatch, capsys):
    leakage_run(tmp_path)
    (tmp_path / "gain.txt").unlink()
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "cannot read" in error

    leakage_run(tmp_path)
    (tmp_path / "state_ac.txt").write_text("sp = 1.4\nsn = garbled\n")
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and not figures and "'garbled' is not a number" in error

    leakage_run(tmp_path)
    (tmp_path / "state.txt").write_text(state_text(0.0, 0.0, settle=3.0))
    (tmp_path / "state_ac.txt").write_text(state_text(0.0, 0.0, settle=3.0))
    code, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert code != 0 and "still held low" in error


def summary_run(runs, corner, leak, polarity, state="operating point", shift=5.0, error=1.0):
    folder = runs / f"{corner}_leak_{leak}_polarity_{polarity}"
    folder.mkdir(parents=True)
    if state is None:
        return
    values = {"state": state, "shift_mv": shift, "err_pct": error} if state == "operating point" else {"state": state}
    with open(folder / RESULT, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerow([values.get(name, "") for name in COLUMNS])


LEAKS = ("1e-13", "1e-12", "2e-12", "5e-12", "1e-11")


@pytest.mark.parametrize("same, opposite, expected", [(3, 4, 2), (4, 3, 2), (5, 1, 0.1)])
def test_summary_takes_the_worse_polarity(tmp_path, capsys, same, opposite, expected):
    runs = tmp_path / "runs"
    for polarity, failing in (("1.0", same), ("-1.0", opposite)):
        for index, leak in enumerate(LEAKS):
            if index < failing:
                summary_run(runs, "ss_hot", leak, polarity)
            elif index == failing and polarity == "1.0":
                summary_run(runs, "ss_hot", leak, polarity, shift=60.0)
            elif index == failing:
                summary_run(runs, "ss_hot", leak, polarity, error=3.5)
            else:
                summary_run(runs, "ss_hot", leak, polarity, state="no operating point: transient fallback")
    code, out, error = run_main(["--runs", str(runs), "--into", str(tmp_path / "out")], capsys)
    assert code == 0, error
    assert out == f"ss_hot: leak_max_pa = {expected:g}\n"
    with open(tmp_path / "out" / "ss_hot.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 10
    assert [row["tolerated"] for row in rows if row["polarity"] == "same"] == ["yes"] * same + ["no"] * (5 - same)


def test_summary_reads_the_log_of_a_stopped_run(tmp_path, capsys):
    runs = tmp_path / "runs"
    for polarity in ("1.0", "-1.0"):
        for leak in LEAKS[:3]:
            summary_run(runs, "ff_hot", leak, polarity)
    for leak, log in (("5e-12", "Note: Transient op started\nTimestep too small\n"), ("1e-11", "Note: Simulation executed\n")):
        summary_run(runs, "ff_hot", leak, "1.0", state=None)
        (runs / f"ff_hot_leak_{leak}_polarity_1.0" / "run.log").write_text(log)
    code, out, error = run_main(["--runs", str(runs), "--into", str(tmp_path / "out")], capsys)
    assert code == 0, error
    assert out == "ff_hot: leak_max_pa = 2\n"
    with open(tmp_path / "out" / "ff_hot.csv", newline="") as handle:
        rows = {(row["leak_pa"], row["polarity"]): row for row in csv.DictReader(handle)}
    assert rows[("5", "same")]["state"] == "no operating point: ngspice stopped after a transient operating point and 'timestep too small'"
    assert rows[("10", "same")]["state"] == "no result: the run stopped before its post"
    assert rows[("5", "same")]["tolerated"] == "no"


def test_summary_failures(tmp_path, capsys):
    runs = tmp_path / "runs"
    for leak in LEAKS:
        summary_run(runs, "tt", leak, "1.0")
        summary_run(runs, "tt", leak, "-1.0", state=None if leak == "1e-13" else "operating point")
    code, out, error = run_main(["--runs", str(runs), "--into", str(tmp_path / "out")], capsys)
    assert code != 0 and out == ""
    assert "tt: opposite polarity is not tolerated even at 0.1 pA" in error
    assert "holds over the whole sweep" in error

    (runs / "tt_leak_1e-13_polarity_2.0").mkdir()
    code, out, error = run_main(["--runs", str(runs), "--into", str(tmp_path / "out")], capsys)
    assert code != 0 and "polarity is 2, not 1 or -1" in error

    (runs / "tt_leak_1e-13_polarity_2.0").rmdir()
    (runs / "stray").mkdir()
    code, out, error = run_main(["--runs", str(runs), "--into", str(tmp_path / "out")], capsys)
    assert code != 0 and "stray is not a run named" in error

    code, out, error = run_main(["--runs", str(tmp_path / "none"), "--into", str(tmp_path / "out")], capsys)
    assert code != 0 and "is not a folder" in error

    code, out, error = run_main(["--runs", str(runs)], capsys)
    assert code != 0 and "--runs needs --into" in error
