import numpy as np
import pytest

from measure.overload import main, recovery_time
from measure.post import F0, OMEGA
from measure.wrdata import write
from tests.conftest import write_intended_state

PERIOD = 1 / F0
TIMING = {"carrier_hz": F0, "range_fc": 1200, "burst_period": 20, "burst_length": 5}


def run_data(after=60, settle=100e-6, offset=0.02, amplitude_error=0.3, jump=0.05, drift=0.2, end=None, points=80):
    """The deck's columns: a settled signal, a burst that lifts the inputs, then an exponential return."""
    start = TIMING["burst_period"] * PERIOD
    stop = start + TIMING["burst_length"] * PERIOD
    total = TIMING["burst_period"] + TIMING["burst_length"] + after
    time = np.linspace(0, total * PERIOD, total * points + 1)
    # the deck's burst starts and ends at zero crossings; here the samples on its edges keep the signal
    burst = (time > start) & (time < stop)
    later = np.clip(time - stop, 0, None)
    returning = np.where(time >= stop, np.exp(-later / settle), 0)

    amplitude = 0.02 * np.where(burst, 60, 1 + amplitude_error * np.exp(-later / (settle / 2)) * (time >= stop))
    charge = np.where(burst, 2 * TIMING["range_fc"] * 1e-15, 20e-15)
    carrier = np.sin(OMEGA * time)
    inputs = 1.49 + drift * time + np.where(burst, jump, 0) + offset * returning
    data = {
        "time": time,
        "outp": 1.49 + amplitude * carrier + 0.002 * returning,
        "outn": 1.48 - amplitude * carrier,
        "sp": inputs + 0.1 * np.sin(OMEGA * time),
        "sn": inputs + 0.1 * np.sin(OMEGA * time),
        "idm": 2 * charge * OMEGA * carrier,
        "vres": np.full_like(time, 0.043),
        "settle": np.full_like(time, 0.001),
        "tail": np.full_like(time, 2.14),
        "dp": np.full_like(time, 0.63),
        "dn": np.full_like(time, 0.63),
    }
    for name, value in (end or {}).items():
        data[name] = np.full_like(time, value)
    return data


def expected_recovery(settle=100e-6, offset=0.02, amplitude_error=0.3):
    # the last whole period after the burst whose mean is still out of tolerance, from the closed forms
    index = np.arange(200)
    level = offset * settle / PERIOD * (np.exp(-index * PERIOD / settle) - np.exp(-(index + 1) * PERIOD / settle))
    error = amplitude_error * (settle / 2) / PERIOD * (np.exp(-index * PERIOD / (settle / 2)) - np.exp(-(index + 1) * PERIOD / (settle / 2)))
    bad = np.nonzero((level > 1e-3) | (error > 0.01))[0]
    return (bad[-1] + 1) * PERIOD


def deck_output(folder, data, timing=TIMING):
    write(folder / "overload.txt", data)
    (folder / "timing.txt").write_text("".join(f"{name} = {value}\n" for name, value in timing.items()))
    write_intended_state(folder)


def run_main(folder, run_post):
    code, output = run_post(main, folder)
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


@pytest.mark.parametrize("settle", [60e-6, 150e-6])
def test_recovery_of_a_known_return(tmp_path, run_post, settle):
    deck_output(tmp_path, run_data(settle=settle))
    code, figures, error = run_main(tmp_path, run_post)
    assert code == 0, error
    assert figures["recovery_us"] == pytest.approx(expected_recovery(settle=settle) * 1e6, abs=0.1)
    assert figures["excursion_mv"] == pytest.approx(50, abs=0.5)
    assert figures["burst_fc"] == pytest.approx(2400, rel=1e-3)
    assert figures["end_state"] == 1
    assert "intended state" in error
    assert 'end,"the intended state' in (tmp_path / "summary.csv").read_text()
    table = (tmp_path / "overload.csv").read_text().splitlines()
    assert table[0] == "time_us,amplitude_pct,sp_mv,sn_mv,outp_mv,outn_mv"


def test_amplitude_alone_can_set_the_recovery(tmp_path, run_post):
    deck_output(tmp_path, run_data(offset=0, amplitude_error=3.0))
    code, figures, error = run_main(tmp_path, run_post)
    assert code == 0, error
    assert figures["recovery_us"] == pytest.approx(expected_recovery(offset=0, amplitude_error=3.0) * 1e6, abs=0.1)


def test_recovery_takes_the_last_bad_period():
    good = {"amplitude": 0.0, "sp": 0.0, "sn": 0.0, "outp": 0.0, "outn": 0.0}
    bad = good | {"sn": -2e-3}
    assert recovery_time([bad, good, bad] + [good] * 10, PERIOD) == pytest.approx(3 * PERIOD)
    assert recovery_time([good, bad, good] + [good] * 10, PERIOD) == pytest.approx(2 * PERIOD)
    assert recovery_time([good] * 12, PERIOD) == 0


def test_second_state_fails_with_its_figures(tmp_path, run_post):
    # the burst leaves both inputs near ground and the pair in triode
    end = {"sp": 0.083, "sn": 0.083, "outp": 1.6, "outn": 1.67, "tail": 0.82, "dp": 0.75, "dn": 0.75}
    deck_output(tmp_path, run_data(end=end))
    code, figures, error = run_main(tmp_path, run_post)
    assert code == 1
    assert figures["end_state"] == 0
    assert "second state" in error
    assert "recovery_us" not in figures
    summary = (tmp_path / "summary.csv").read_text()
    assert "end_state,0" in summary and 'failure,"the run ends in the second state' in summary


def test_inputs_pumped_high_are_a_wrong_state(tmp_path, run_post):
    deck_output(tmp_path, run_data(end={"sp": 2.1, "sn": 2.1}))
    code, figures, error = run_main(tmp_path, run_post)
    assert code == 1
    assert figures["end_state"] == 0
    assert "wrong state" in error


def test_no_return_within_the_run_fails(tmp_path, run_post):
    deck_output(tmp_path, run_data(settle=2e-3))
    code, figures, error = run_main(tmp_path, run_post)
    assert code == 1
    assert "not back within" in error
    assert "recovery_us" not in figures
    assert figures["end_state"] == 1
    # the inputs still fall as the exponential does at the end of the run, 20 mV over 2 ms
    rate = -0.02 / 2e-3 * np.exp(-55 * PERIOD / 2e-3)
    assert figures["end_rate_mv_per_ms"] == pytest.approx(rate, rel=0.03)


@pytest.mark.parametrize("damage", ["no timing", "no range", "wrong burst", "garbled", "no state"])
def test_broken_inputs_fail(tmp_path, run_post, damage):
    timing = TIMING | {"range_fc": 0} if damage == "no range" else TIMING | {"range_fc": 600} if damage == "wrong burst" else TIMING
    deck_output(tmp_path, run_data(), timing)
    if damage == "no timing":
        (tmp_path / "timing.txt").unlink()
    elif damage == "garbled":
        (tmp_path / "overload.txt").write_text((tmp_path / "overload.txt").read_text().replace("e-", "e*", 3))
    elif damage == "no state":
        (tmp_path / "state.txt").unlink()
    code, figures, error = run_main(tmp_path, run_post)
    assert code == 1
    assert figures == {}
    assert "measure.overload:" in error
