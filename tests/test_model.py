import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.post import F0, OMEGA
from measure.wrdata import write
from model import bench
from model.charge import Blocks, Sensor, differential_noise, error_db, gain_error_pct, side_terms

ROOT = Path(__file__).parent.parent
NO_MOTION = Sensor(r0=math.inf)
QUIET = dict(e_n=0.0, i_n=0.0, c_in=0.0, c_fb=1e-12, r_fb=math.inf)


def blocks(**values):
    return Blocks(**(QUIET | values))


# the model's equations

def test_voltage_term_is_the_capacitor_sum_without_r0():
    side = blocks(e_n=10e-9, c_in=0.3e-12)
    terms = side_terms(OMEGA, 27, NO_MOTION, side, sensor_noise=False)
    capacitance = 1e-12 + 100e-15 + 1e-12 + 0.3e-12
    assert terms["voltage"] == pytest.approx(10e-9 / math.sqrt(2) * capacitance, rel=1e-12)


def test_voltage_term_counts_r0_in_quadrature_at_resonance():
    side = blocks(e_n=10e-9)
    terms = side_terms(OMEGA, 27, Sensor(), side, sensor_noise=False)
    expected = 10e-9 / math.sqrt(2) * math.hypot(3.1e-12, 1 / (1.5e6 * OMEGA))
    assert terms["voltage"] == pytest.approx(expected, rel=1e-9)


def test_motional_branch_is_r0_alone_at_resonance():
    assert Sensor().motional(OMEGA) == pytest.approx(1 / 1.5e6, rel=1e-9)
    assert Sensor().motional(OMEGA / 2) == pytest.approx(1 / (1.5e6 - 7.5e6j), rel=1e-9)


def test_feedback_resistor_known_answer():
    # 4 kT at 27 C over 1 Gohm, referred at 2e5 rad/s: 2.0357e-20 C/rtHz
    side = blocks(r_fb=1e9)
    assert side_terms(OMEGA, 27, NO_MOTION, side)["resistors"] == pytest.approx(2.0357e-20, rel=1e-4)
    assert side_terms(OMEGA, 127, NO_MOTION, side)["resistors"] == pytest.approx(2.0357e-20 * math.sqrt(400.15 / 300.15), rel=1e-4)


def test_sensor_resistor_known_answer():
    # r0 of 1.5 Mohm at 27 C: 0.5256 aC/rtHz a side, off only when asked
    side = blocks()
    assert side_terms(OMEGA, 27, Sensor(), side)["resistors"] == pytest.approx(0.5256e-18, rel=1e-3)
    assert side_terms(OMEGA, 27, Sensor(), side, sensor_noise=False)["resistors"] == pytest.approx(0, abs=1e-30)


def test_current_term_scales_as_one_over_omega():
    side = blocks(i_n=2e-15)
    assert side_terms(2e5, 27, NO_MOTION, side)["current"] == pytest.approx(1e-20, rel=1e-12)
    assert side_terms(4e5, 27, NO_MOTION, side)["current"] == pytest.approx(5e-21, rel=1e-12)


def test_differential_voltage_noise_known_answer():
    # each side carries e_n/sqrt(2), so q_SP - q_SN sees e_n times the node's capacitance
    side = blocks(e_n=10e-9, c_in=1.9e-12)
    assert differential_noise(OMEGA, 27, NO_MOTION, side, side) == pytest.approx(4e-20, rel=1e-12)


def test_unequal_sides_add_in_power():
    small = blocks(r_fb=4e9)
    large = blocks(r_fb=1e9)
    one = side_terms(OMEGA, 27, NO_MOTION, small)["resistors"]
    other = side_terms(OMEGA, 27, NO_MOTION, large)["resistors"]
    assert differential_noise(OMEGA, 27, NO_MOTION, small, large) == pytest.approx(math.hypot(one, other), rel=1e-12)
    assert differential_noise(OMEGA, 27, NO_MOTION, large, small) == pytest.approx(math.hypot(one, other), rel=1e-12)


def test_gain_error_of_ideal_loop_is_zero():
    assert gain_error_pct(OMEGA, blocks()) == pytest.approx(0, abs=1e-12)


def test_gain_error_from_loop_gain_and_shunt_capacitance():
    assert gain_error_pct(OMEGA, blocks(loop_gain=100)) == pytest.approx(100 / 101, rel=1e-9)
    assert gain_error_pct(OMEGA, blocks(c_rfb=0.01e-12)) == pytest.approx(100 / 101, rel=1e-9)


def test_gain_error_from_cross_coupling():
    # the other output moves in antiphase, so 1 % of cross coupling takes 1 % off the feedback and the
    # spare array's reading counts it with the feedback: 1.01/0.99
    assert gain_error_pct(OMEGA, blocks(c_cross=0.01e-12)) == pytest.approx((1.01 / 0.99 - 1) * 100, rel=1e-9)


def test_gain_error_from_feedback_pole():
    # a pole at 1/(2 pi r c) one tenth of the carrier: |1/(1 - 0.1j)| = 0.995037
    side = blocks(r_fb=10 / (OMEGA * 1e-12))
    assert gain_error_pct(OMEGA, side) == pytest.approx((1 - 1 / math.sqrt(1.01)) * 100, rel=1e-9)


def test_error_db_both_signs_and_zero():
    assert error_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert error_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        error_db(0.0, 1.0)


def test_worst_error_picks_either_comparison():
    row = {"model_total_ac": 1.0, "spice_total_ac": 1.0, "model_amp_ac": 0.5, "spice_amp_ac": 1.0}
    assert bench.worst_error_db(row) == pytest.approx(6.0206, abs=1e-4)
    row = {"model_total_ac": 1.0, "spice_total_ac": 0.5, "model_amp_ac": 1.0, "spice_amp_ac": 1.0}
    assert bench.worst_error_db(row) == pytest.approx(6.0206, abs=1e-4)


def test_sensor_values_are_the_bench_sensor():
    text = (ROOT / "benches" / "sensor.spice").read_text()
    assert re.search(r"^\.param rmotion=1\.5meg$", text, re.MULTILINE)
    assert re.search(r"^\.subckt sensor .* c0p=1p c0n=1p$", text, re.MULTILINE)
    for name, value in (("C0P SP 0", "{c0p}"), ("CFTP SP DRIVE", "100f"), ("LMP P1 P2", "25"), ("CMP P2 P3", "1p")):
        assert re.search(rf"^{name} {value}$", text, re.MULTILINE), name
    sensor = Sensor()
    assert (sensor.c0, sensor.c_ft, sensor.r0, sensor.l_m, sensor.c_m) == (1e-12, 100e-15, 1.5e6, 25.0, 1e-12)


# the bench's readers

def test_sweep_holds_the_carrier():
    card = bench.sweep_card(1.5, 0.5)
    kind, points, start, stop = card.split()
    assert (kind, points) == ("dec", "10")
    assert float(start) == pytest.approx(F0 / 10**1.5, rel=1e-10)
    assert float(stop) == pytest.approx(F0 * 10**0.5, rel=1e-10)
    for span in ((0, 0.1), (0.15, 0.1), (0.1, -0.1)):
        with pytest.raises(MeasureError):
            bench.sweep_card(*span)


def test_spice_noise_refers_the_test_current_to_differential_charge(tmp_path):
    frequency = np.array([F0 / 2, F0])
    write(tmp_path / "noise.txt", {"frequency": frequency, "total": np.array([4e-15, 1e-15]), "amplifier": np.array([2e-16, 1e-16])})
    total, amplifier = bench.spice_noise(tmp_path, frequency)
    assert total[1] == pytest.approx(2e-15 / OMEGA, rel=1e-9)
    assert amplifier[0] == pytest.approx(2 * 2e-16 / (OMEGA / 2), rel=1e-9)


def test_spice_noise_on_other_frequencies_fails(tmp_path):
    write(tmp_path / "noise.txt", {"frequency": np.array([1e3, 2e3]), "total": np.ones(2), "amplifier": np.ones(2)})
    with pytest.raises(MeasureError, match="other frequencies"):
        bench.spice_noise(tmp_path, np.array([1e3, 3e3]))


def feedback_table(folder, frequency, conductance_p, conductance_n):
    omega = 2 * np.pi * frequency
    columns = {"frequency": frequency}
    for side, conductance, fb in (("p", conductance_p, 1.0e-12), ("n", conductance_n, 1.1e-12)):
        transfer = conductance + 1j * omega * 0.2e-15
        columns[f"rfb_transfer_{side}"] = transfer
        columns[f"rfb_electrode_{side}"] = transfer + 1j * omega * 0.5e-15
        columns[f"array_transfer_{side}"] = 1j * omega * fb
        columns[f"array_cross_{side}"] = 1j * omega * fb / 1000
        columns[f"array_electrode_{side}"] = 1j * omega * (fb + 10e-15)
    write(folder / "feedback.txt", columns)
    for name in ("state_feedback.txt", "state_feedback_ac.txt"):
        (folder / name).write_text("settle = 1.0e-03\nvres = 4.5e-02\n")


def test_feedback_blocks_keep_their_sides(tmp_path):
    frequency = np.array([F0 / 2, F0])
    feedback_table(tmp_path, frequency, 1e-10, 5e-11)
    found = bench.feedback_blocks(tmp_path, frequency)
    assert found["r_fb_sp"] == pytest.approx([1e10, 1e10])
    assert found["r_fb_sn"] == pytest.approx([2e10, 2e10])
    assert found["c_fb_sp"] == pytest.approx([1.0e-12, 1.0e-12])
    assert found["c_fb_sn"] == pytest.approx([1.1e-12, 1.1e-12])
    assert found["c_rfb_ground_sp"] == pytest.approx([0.5e-15, 0.5e-15])
    assert found["c_array_ground_sn"] == pytest.approx([10e-15, 10e-15])
    assert found["c_cross_sp"] == pytest.approx([1.0e-15, 1.0e-15])
    assert found["c_cross_sn"] == pytest.approx([1.1e-15, 1.1e-15])


def test_feedback_blocks_reject_a_backward_resistor(tmp_path):
    frequency = np.array([F0 / 2, F0])
    feedback_table(tmp_path, frequency, 1e-10, -5e-11)
    with pytest.raises(MeasureError, match="sn pseudo-resistor"):
        bench.feedback_blocks(tmp_path, frequency)


def test_feedback_blocks_reject_a_held_settle(tmp_path):
    frequency = np.array([F0 / 2, F0])
    feedback_table(tmp_path, frequency, 1e-10, 1e-10)
    (tmp_path / "state_feedback_ac.txt").write_text("settle = 3.3\nvres = 4.5e-02\n")
    with pytest.raises(MeasureError, match="settle"):
        bench.feedback_blocks(tmp_path, frequency)


def ota_tables(folder, frequency, current=0.0):
    omega = 2 * np.pi * frequency
    write(folder / "ota_noise.txt", {"frequency": frequency, "en": np.full(frequency.size, 8e-9), "in": np.full(frequency.size, 2e-16)})
    write(folder / "ota_input.txt", {
        "frequency": frequency,
        "yin_sp": 1j * omega * 0.4e-12,
        "yin_sn": 1j * omega * 0.6e-12,
        "gm": np.full(frequency.size, -1.6e-3 + 0j),
    })
    for name in ("state_ota.txt", "state_ota_ac.txt"):
        (folder / name).write_text(f"iout = {current:.6e}\n")


def test_ota_blocks_keep_their_sides_and_split_the_current_noise(tmp_path):
    frequency = np.array([F0 / 2, F0])
    ota_tables(tmp_path, frequency)
    found = bench.ota_blocks(tmp_path, frequency)
    assert found["c_in_sp"] == pytest.approx([0.4e-12, 0.4e-12])
    assert found["c_in_sn"] == pytest.approx([0.6e-12, 0.6e-12])
    assert found["e_n"] == pytest.approx([8e-9, 8e-9])
    assert found["i_n"] == pytest.approx([2e-16 / math.sqrt(2)] * 2)


def test_ota_alone_off_its_point_fails(tmp_path):
    frequency = np.array([F0 / 2, F0])
    ota_tables(tmp_path, frequency, current=5e-6)
    with pytest.raises(MeasureError, match="held outputs"):
        bench.ota_blocks(tmp_path, frequency)


def test_garbled_block_result_fails(tmp_path):
    frequency = np.array([F0 / 2, F0])
    ota_tables(tmp_path, frequency)
    lines = (tmp_path / "ota_noise.txt").read_text().splitlines()
    lines[2] = lines[2].replace("e-09", "e-0x", 1)
    (tmp_path / "ota_noise.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        bench.ota_blocks(tmp_path, frequency)


def test_missing_block_result_fails(tmp_path):
    frequency = np.array([F0 / 2, F0])
    ota_tables(tmp_path, frequency)
    (tmp_path / "ota_input.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        bench.ota_blocks(tmp_path, frequency)


def test_nodesets_from_the_amplifier(tmp_path):
    (tmp_path / "nodes.txt").write_text("* Intermediate Transient Solution\n.ic v(sp) = 1.49\n.ic v(xdut.xamp.vtune) = 0.8\n")
    assert bench.nodesets(tmp_path) == ".nodeset v(sp) = 1.49\n.nodeset v(xdut.xamp.vtune) = 0.8"
    (tmp_path / "nodes.txt").write_text("* nothing\n")
    with pytest.raises(MeasureError):
        bench.nodesets(tmp_path)


def test_wire_load_of_each_electrode(tmp_path):
    assert bench.wire_load(ROOT / "spice" / "chargeamp.spice", "SP") == pytest.approx(10e-15)
    assert bench.wire_load(ROOT / "spice" / "chargeamp.spice", "SN") == pytest.approx(10e-15)
    doubled = tmp_path / "doubled.spice"
    doubled.write_text("XC1 SP VSS cparasitic c=10f\nXC9 SP VSS cparasitic c=5f\n")
    with pytest.raises(MeasureError, match="2 wire loads"):
        bench.wire_load(doubled, "SP")


@pytest.mark.parametrize("line", [
    "Error: Wrong format in line 'alterparam gate0='",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
])
def test_failures_in_a_log_are_found(line):
    assert bench.FAILURES.search(f"Circuit: x\n{line}\nNo. of Data Rows : 1\n")


def test_clean_log_passes():
    assert not bench.FAILURES.search("Circuit: x\nNote: Simulation executed from .control section\n")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as exit:
        bench.main([])
    assert exit.value.code == 1
    assert "must be set" in capsys.readouterr().err
