import pytest

from measure import MeasureError
from measure.state import check_log, check_state, read_state, require

GOOD = {"sp": 1.485, "sn": 1.486, "outp": 1.4850, "outn": 1.4846, "vres": 0.043, "settle": 0.001}


def write(folder, values, name="state.txt"):
    path = folder / name
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return path


def test_settled_state_gives_the_input_offset(tmp_path):
    offset = check_state(read_state(write(tmp_path, GOOD)))
    assert offset == pytest.approx(1.2e-3, abs=1e-9)


@pytest.mark.parametrize("side", ["sp", "sn"])
@pytest.mark.parametrize("offset, passes", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_input_window_both_sides_and_signs(side, offset, passes):
    values = dict(GOOD, outp=1.485, outn=1.485, sp=1.485, sn=1.485)
    values[side] = 1.485 + offset
    if passes:
        assert check_state(values) == pytest.approx(abs(offset), abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="from the output common mode"):
            check_state(values)


@pytest.mark.parametrize("vres", [0.0, 0.019, 0.081])
def test_dead_or_runaway_reference_fails(vres):
    with pytest.raises(MeasureError, match="reference is not running"):
        check_state(dict(GOOD, vres=vres))


def test_settle_still_held_fails():
    with pytest.raises(MeasureError, match="still held low"):
        check_state(dict(GOOD, settle=3.3))


def test_transient_operating_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    check_log(log)
    log.write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="transient operating point"):
        check_log(log)
    with pytest.raises(MeasureError, match="cannot read"):
        check_log(tmp_path / "absent.log")


@pytest.mark.parametrize(
    "text, message",
    [
        ("sp = 1.4\nsn = 1.4\noutp = 1.4\noutn = 1.4\nvres = 0.04\n", "lacks settle"),
        ("sp = 1.4\nsn = x\n", "'x' is not a number"),
        ("sp 1.4\n", "not 'name = value'"),
        ("sp = nan\nsn = 1.4\noutp = 1.4\noutn = 1.4\nvres = 0.04\nsettle = 0\n", "sp is nan"),
    ],
)
def test_garbled_state_fails(tmp_path, text, message):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_state(path)
    with pytest.raises(MeasureError, match="cannot read"):
        read_state(tmp_path / "absent.txt")


def test_state_after_a_small_signal_analysis(tmp_path, monkeypatch):
    # the second solution met at ff_hot sample 23: both inputs near ground after the ac analysis
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Note: Starting source stepping\nNote: Source stepping completed\n")
    write(tmp_path, GOOD)
    write(tmp_path, GOOD, "state_ac.txt")
    assert require(after=("state_ac.txt",)) == pytest.approx(1.2e-3, abs=1e-9)
    write(tmp_path, dict(GOOD, sp=0.0833, sn=0.0828, outp=1.6735, outn=1.5962), "state_ac.txt")
    with pytest.raises(MeasureError, match=r"after a small-signal analysis \(state_ac.txt\).*output common mode"):
        require(after=("state_ac.txt",))
    with pytest.raises(MeasureError, match="cannot read"):
        require(after=("state_ac2.txt",))
