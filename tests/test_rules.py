import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(folder, shapes, name="cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def run(*arguments):
    code = 0
    try:
        rules.main([str(argument) for argument in arguments])
    except SystemExit as exit:
        code = exit.code
    return code


def figures(capsys, *arguments):
    code = run(*arguments)
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        match = re.fullmatch(r"(\S+)\.([a-z0-9_]+) = (\S+)", line)
        assert match, line
        values[match.group(2)] = float(match.group(3))
    return code, values


def failed(capsys, reason, *arguments):
    code = run(*arguments)
    captured = capsys.readouterr()
    assert code != 0
    assert captured.out == ""
    assert reason in captured.err


# kit layers

def test_layers_come_from_the_kit_table():
    layers = rules.kit_layers(os.environ.get("PDK_ROOT"))
    assert layers["activ"] == ACTIV
    assert layers["psd"] == PSD
    assert layers["nsd_block"] == NSD_BLOCK
    assert layers["nwell"] == NWELL
    assert layers["pwell_block"] == PWELL_BLOCK
    assert layers["metal1"] == METAL1
    assert layers["metal3"] == METAL3
    assert layers["topmetal2"] == TOPMETAL2


# latch-up distance

@pytest.mark.parametrize("gap, violations", [(19.9, 0), (20.1, 1)])
def test_nplus_beside_a_tie(tmp_path, capsys, gap, violations):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (gap, 0, 1 + gap, 1))])
    code, values = figures(capsys, path)
    assert values["nplus_area_um2"] == pytest.approx(1.0)
    assert values["lu_b_distance_um"] == pytest.approx(gap, abs=0.001)
    assert values["lu_b_violations"] == violations
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("dx, dy, violations", [(11.94, 15.92, 0), (12.06, 16.08, 1)])
def test_nplus_on_a_diagonal_is_measured_euclidean(tmp_path, capsys, dx, dy, violations):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (dx, dy, 1 + dx, 1 + dy))])
    code, values = figures(capsys, path)
    assert values["lu_b_distance_um"] == pytest.approx(math.hypot(dx, dy), abs=0.002)
    assert values["lu_b_violations"] == violations


def test_large_nplus_partly_beyond_reach_fails(tmp_path, capsys):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 31, 1))])
    code, values = figures(capsys, path)
    assert values["lu_b_distance_um"] == pytest.approx(30.0, abs=0.001)
    assert values["lu_b_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("left, right", [(5, 19.9), (19.9, 5)])
def test_farthest_nplus_is_reported_in_either_order(tmp_path, capsys, left, right):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (-left, 0, 1 - left, 1)), (ACTIV, (right, 0, 1 + right, 1))]
    code, values = figures(capsys, draw(tmp_path, shapes))
    assert values["lu_b_distance_um"] == pytest.approx(19.9, abs=0.001)
    assert code == 0


@pytest.mark.parametrize("hole, violations", [(39.8, 0), (40.2, 1)])
def test_nplus_in_the_middle_of_a_tie_ring(tmp_path, capsys, hole, violations):
    margin = (50 - hole) / 2
    ring = tie(0, 0, 50, margin) + tie(0, 50 - margin, 50, 50) + tie(0, 0, margin, 50) + tie(50 - margin, 0, 50, 50)
    path = draw(tmp_path, ring + [(ACTIV, (24.9, 24.9, 25.1, 25.1))])
    code, values = figures(capsys, path)
    assert values["lu_b_distance_um"] == pytest.approx(hole / 2, abs=0.001)
    assert values["lu_b_violations"] == violations


def test_pplus_inside_a_well_is_no_tie(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (25, 0, 26, 1))]
    shapes += tie(27, 0, 28, 1) + [(NWELL, (26.5, -1, 30, 2))]
    code, values = figures(capsys, draw(tmp_path, shapes))
    assert values["lu_b_distance_um"] == pytest.approx(25.0, abs=0.001)
    assert values["lu_b_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, PSD, NSD_BLOCK])
def test_active_that_is_not_nplus_outside_a_well_is_left_out(tmp_path, capsys, cover):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (40, 0, 41, 1)), (cover, (39, -1, 42, 2))]
    code, values = figures(capsys, draw(tmp_path, shapes))
    assert values["nplus_area_um2"] == 0
    assert "lu_b_distance_um" not in values
    assert values["lu_b_violations"] == 0
    assert code == 0


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    code, values = figures(capsys, draw(tmp_path, [(ACTIV, (0, 0, 1, 1))]))
    assert math.isinf(values["lu_b_distance_um"])
    assert values["lu_b_violations"] == 1
    assert code == 1


# wide-line spacing

def beside(layer, width, space, run, length=None, neighbour=0.2):
    length = length or run + 4
    return [(layer, (0, 0, width, length)), (layer, (width + space, 2, width + space + neighbour, 2 + run))]


@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.21, 1)])
def test_metal1_beside_a_wide_line(tmp_path, capsys, space, violations):
    code, values = figures(capsys, draw(tmp_path, beside(METAL1, 0.31, space, 1.1)))
    assert values["m1_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert values["m1_e_violations"] == violations
    assert math.isinf(values["m1_f_space_um"])
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("width, run", [(0.29, 1.1), (0.3, 1.1), (0.31, 1.0)])
def test_metal1_narrow_line_or_short_run_is_not_checked(tmp_path, capsys, width, run):
    code, values = figures(capsys, draw(tmp_path, beside(METAL1, width, 0.21, run)))
    assert math.isinf(values["m1_e_space_um"])
    assert values["m1_e_violations"] == 0
    assert code == 0


@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.21, 1)])
def test_space_between_two_wide_lines(tmp_path, capsys, space, violations):
    code, values = figures(capsys, draw(tmp_path, beside(METAL1, 0.31, space, 1.1, neighbour=0.31)))
    assert values["m1_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert values["m1_e_violations"] == violations


@pytest.mark.parametrize("left, right", [(0.25, 0.21), (0.21, 0.25)])
def test_smallest_metal1_space_in_either_order(tmp_path, capsys, left, right):
    shapes = [(METAL1, (0, 0, 0.31, 5)), (METAL1, (-left - 0.2, 2, -left, 3.1))]
    shapes.append((METAL1, (0.31 + right, 2, 0.51 + right, 3.1)))
    code, values = figures(capsys, draw(tmp_path, shapes))
    assert values["m1_e_space_um"] == pytest.approx(0.21, abs=1e-6)
    assert values["m1_e_violations"] == 1


@pytest.mark.parametrize("width, space, violations", [(0.4, 0.24, 0), (0.4, 0.23, 1), (0.39, 0.23, 0)])
def test_metal3_beside_a_wide_line(tmp_path, capsys, width, space, violations):
    code, values = figures(capsys, draw(tmp_path, beside(METAL3, width, space, 1.1)))
    expected = space if width > 0.39 else math.inf
    assert values["m3_e_space_um"] == pytest.approx(expected, abs=1e-6)
    assert values["m3_e_violations"] == violations
    assert values["m1_e_violations"] == values["m2_e_violations"] == 0


@pytest.mark.parametrize("width, run, space, violations", [
    (10.1, 10.1, 0.6, 0), (10.1, 10.1, 0.59, 1), (10.0, 10.1, 0.59, 0), (10.1, 10.0, 0.59, 0),
])
def test_metal2_beside_a_very_wide_line(tmp_path, capsys, width, run, space, violations):
    shapes = beside(METAL2, width, space, run, neighbour=1)
    code, values = figures(capsys, draw(tmp_path, shapes))
    assert values["m2_f_violations"] == violations
    if width > 10 and run > 10:
        assert values["m2_f_space_um"] == pytest.approx(space, abs=1e-6)
    else:
        assert math.isinf(values["m2_f_space_um"])
    assert values["m2_e_space_um"] == pytest.approx(space, abs=1e-6)
    assert values["m2_e_violations"] == 0


@pytest.mark.parametrize("run, space, violations", [(50.1, 5.0, 0), (50.1, 4.9, 1), (50.0, 4.9, 0)])
def test_topmetal2_beside_a_wide_line(tmp_path, capsys, run, space, violations):
    shapes = beside(TOPMETAL2, 5.1, space, run, neighbour=2)
    code, values = figures(capsys, draw(tmp_path, shapes))
    assert values["tm2_br_violations"] == violations
    expected = space if run > 50 else math.inf
    assert values["tm2_br_space_um"] == pytest.approx(expected, abs=1e-6)
    assert code == (1 if violations else 0)


# several files and cells

def test_every_file_is_reported_and_one_violation_fails(tmp_path, capsys):
    good = draw(tmp_path, beside(METAL1, 0.31, 0.22, 1.1), name="good")
    bad = draw(tmp_path, beside(METAL1, 0.31, 0.21, 1.1), name="bad")
    code = run(good, bad)
    output = capsys.readouterr().out
    assert "good.m1_e_space_um = 0.220" in output
    assert "bad.m1_e_space_um = 0.210" in output
    assert code == 1


def test_command_line_prints_name_and_number(tmp_path):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (19.9, 0, 20.9, 1))] + beside(METAL1, 0.31, 0.22, 1.1))
    result = subprocess.run(
        [sys.executable, "layout/rules.py", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "cell.lu_b_distance_um = 19.900" in lines
    assert len(lines) == 3 + 2 * len(rules.SPACING_RULES)
    assert all(re.fullmatch(r"cell\.[a-z0-9_]+ = (\d+(\.\d+)?|inf)", line) for line in lines)


# inputs that must fail

def test_missing_file_fails(tmp_path, capsys):
    failed(capsys, "does not exist", tmp_path / "absent.gds")


def test_missing_file_beside_a_good_one_fails(tmp_path, capsys):
    path = draw(tmp_path, beside(METAL1, 0.31, 0.22, 1.1))
    failed(capsys, "does not exist", path, tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"garbled" * 20)
    failed(capsys, "cannot read", path)


def test_file_without_the_measured_layers_fails(tmp_path, capsys):
    path = draw(tmp_path, [((99, 0), (0, 0, 10, 10)), ((1, 5), (0, 0, 10, 10))])
    failed(capsys, "none of the measured layers", path)


def test_unknown_cell_fails(tmp_path, capsys):
    path = draw(tmp_path, beside(METAL1, 0.31, 0.22, 1.1))
    failed(capsys, "no cell named", path, "--cell", "other")


def test_wrong_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    failed(capsys, "cannot read the kit's layer table", draw(tmp_path, beside(METAL1, 0.31, 0.22, 1.1)))


def test_kit_table_without_a_layer_fails(tmp_path, capsys, monkeypatch):
    entries = "".join(
        f"<properties><name>{name}</name><source>{number}/0</source></properties>"
        for number, name in enumerate(name for name in rules.LAYERS.values() if name != "DigiSub.drawing")
    )
    table = tmp_path / "nokit" / rules.LAYER_TABLE
    table.parent.mkdir(parents=True)
    table.write_text(f"<layer-properties>{entries}</layer-properties>")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    failed(capsys, "does not define DigiSub.drawing", draw(tmp_path, beside(METAL1, 0.31, 0.22, 1.1)))


def test_unset_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    failed(capsys, "PDK_ROOT is not set", draw(tmp_path, beside(METAL1, 0.31, 0.22, 1.1)))
