import csv

import pytest

from measure import MeasureError
from measure.leakage import COLUMNS, saved_runs
from measure.record_table import folder_name, main

CONFIG = """
[[spec]]
name = "excursion"
figure = "burst.excursion_mv"
max = 500
unit = "mV"
stretch = true

[[spec]]
name = "end_state"
figure = "burst.end_state"
min = 1
"""

RUNS = ["a_leak_1e-13", "a_leak_2e-12", "b_cold_leak_1e-13", "b_cold_leak_2e-12"]


def record(tmp_path, values="row,where,value,unit,netlist\n"):
    (tmp_path / "config.toml").write_text(CONFIG)
    folder = tmp_path / "runs" / "burst"
    folder.mkdir(parents=True)
    call = f"signoff sim {tmp_path / 'config.toml'} burst --corner a,b_cold --at leak=1e-13,2e-12 -j 2 --out build/burst\n"
    (folder / "command").write_text(call)
    (folder / "values.csv").write_text(values)
    return folder


def build(tmp_path, excursions=(120.5, 730.25, 95.0, 88.0)):
    # a completed run, a failed post, an ngspice error and a transient operating point
    place = tmp_path / "build" / "burst"
    posts = [
        f"excursion_mv = {excursions[0]}\nend_state = 1\nmeasure.burst: the run ends in the intended state\n",
        f"excursion_mv = {excursions[1]}\nend_state = 0\nmeasure.burst: not back within 1 mV\nmeasure.burst: the run ends in a wrong state\n",
        None,
        f"excursion_mv = {excursions[3]}\nend_state = 1\n",
    ]
    logs = [
        "release = 7.5e-04\n",
        "release = 7.5e-04\n",
        "Error on line 88 or its substitute:\n.nodeset v(x)=0\n Error: .nodeset syntax error.\nError: incomplete or empty netlist\n",
        "Note: Transient op started\nrelease = 7.5e-04\n",
    ]
    for name, post, log in zip(RUNS, posts, logs):
        run = place / "spec" / "burst" / name
        run.mkdir(parents=True)
        (run / "run.log").write_text(log)
        if post is not None:
            (run / "post.log").write_text(post)
    (run / "summary.csv").write_text("name,value\nburst_fc,2502.49\nend,the intended state\n")
    (tmp_path / "build" / "burst.log").write_text(
        f"burst a leak=1e-13: excursion_mv={excursions[0]}, end_state=1, release=0.00075\n"
        "burst a leak=2e-12: the post of bench burst exited with 1: measure.burst: not back within 1 mV; see post.log\n"
        "burst b_cold leak=1e-13: ngspice: Error: Error: .nodeset syntax error.: .nodeset v(x)=0; see run.log\n"
        f"burst b_cold leak=2e-12: excursion_mv={excursions[3]}, end_state=1, release=0.00075\n"
        "row excursion, not measured: 2 of 4 runs gave no value\n"
    )
    return place


def tables(text):
    found, header, rows = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            rows = found.setdefault(line[3:], [])
            header = None
        elif line.startswith("|") and rows is not None and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
            if header is None:
                header = cells
            else:
                rows.append(dict(zip(header, cells)))
    return found


def made(folder, *arguments):
    with pytest.raises(SystemExit) as exit:
        main([str(folder), "make records-burst", *arguments])
        raise SystemExit(0)
    text = (folder / "table.md").read_text() if (folder / "table.md").exists() else ""
    return exit.value.code, text


def test_failed_runs_keep_their_figures_and_reasons(tmp_path, capsys):
    code, text = made(record(tmp_path), "--build", str(build(tmp_path)))
    assert code == 1
    assert "3 failed runs" in capsys.readouterr().err
    found = tables(text)
    runs = {(row["Corner"], row["leak"]): row for row in found["Runs of burst"]}
    assert runs[("a", "1e-13")]["Result"] == "completed"
    assert runs[("a", "1e-13")]["excursion_mv"] == "120.5"
    assert runs[("a", "1e-13")]["release"] == "0.00075"
    assert runs[("a", "2e-12")]["excursion_mv"] == "730.25"
    assert runs[("a", "2e-12")]["Result"] == "the run ends in a wrong state"
    assert runs[("b_cold", "1e-13")]["Result"] == "ngspice (line 88): .nodeset syntax error."
    assert runs[("b_cold", "1e-13")]["excursion_mv"] == ""
    assert runs[("b_cold", "2e-12")]["Result"] == "the operating point fell back to a transient one"
    assert runs[("b_cold", "2e-12")]["burst_fc"] == "2502.5"
    rows = {row["Row"]: row for row in found["Rows"]}
    assert rows["excursion"]["Worst"] == "730.25"
    assert rows["excursion"]["Where"] == "a leak=2e-12"
    assert rows["excursion"]["Least"] == "88"
    assert rows["excursion"]["Status"].startswith("printed by 3 of 4 runs, not judged")
    assert rows["end_state"]["Worst"] == "0"
    assert "not measured" not in text


def test_runs_csv_keeps_every_figure_at_full_precision(tmp_path):
    code, text = made(record(tmp_path), "--build", str(build(tmp_path, (120.123456789, 730.25, 95.0, 88.0))),
                      "--note", "No excursion is printed where the build stopped.")
    assert code == 1
    assert text.rstrip().endswith("No excursion is printed where the build stopped.")
    with open(tmp_path / "runs" / "burst" / "runs.csv", newline="") as handle:
        runs = {(row["corner"], row["leak"]): row for row in csv.DictReader(handle)}
    assert len(runs) == 4
    assert runs[("a", "1e-13")]["excursion_mv"] == "120.123456789"
    assert runs[("a", "1e-13")]["result"] == "completed"
    assert runs[("b_cold", "1e-13")]["excursion_mv"] == ""
    assert runs[("b_cold", "1e-13")]["result"] == "ngspice (line 88): .nodeset syntax error."
    assert {row["bench"] for row in runs.values()} == {"burst"}


def test_worst_is_the_value_nearest_its_limit_in_either_order(tmp_path):
    for excursions, where in (((120.5, 730.25, 95.0, 88.0), "a leak=2e-12"), ((730.25, 120.5, 95.0, 88.0), "a leak=1e-13")):
        folder = tmp_path / where.replace(" ", "_")
        folder.mkdir()
        code, text = made(record(folder), "--build", str(build(folder, excursions)))
        rows = {row["Row"]: row for row in tables(text)["Rows"]}
        assert (rows["excursion"]["Worst"], rows["excursion"]["Where"]) == ("730.25", where)


def test_judged_values_give_the_status_and_fill_the_runs(tmp_path):
    values = "row,where,value,unit,netlist\n" + "".join(
        f"excursion,{where},{value},mV,schematic\nend_state,{where},1,,schematic\n"
        for where, value in (("a leak=1e-13", 120.5), ("a leak=2e-12", 510), ("b_cold leak=1e-13", 95), ("b_cold leak=2e-12", 88))
    )
    code, text = made(record(tmp_path, values))
    assert code == 0
    found = tables(text)
    rows = {row["Row"]: row for row in found["Rows"]}
    assert rows["excursion"]["Worst"] == "510"
    assert rows["excursion"]["Status"] == "missed on the schematic (stretch)"
    assert rows["end_state"]["Status"] == "met on the schematic"
    assert [row["excursion_mv"] for row in found["Runs of burst"]] == ["120.5", "510", "95", "88"]
    assert {row["Result"] for row in found["Runs of burst"]} == {"completed"}


def test_kept_summaries_remake_the_table(tmp_path):
    folder = record(tmp_path)
    (folder / "a_leak_2e-12_summary.csv").write_text(
        "name,value\nexcursion_mv,1146.83\nend_state,0\nend,a wrong state\nfailure,not back\nfailure,the run ends in a wrong state\n"
    )
    code, text = made(folder)
    runs = {(row["Corner"], row["leak"]): row for row in tables(text)["Runs of burst"]}
    assert code == 1
    assert runs[("a", "2e-12")]["excursion_mv"] == "1146.8"
    assert runs[("a", "2e-12")]["Result"] == "the run ends in a wrong state"
    assert runs[("a", "1e-13")]["Result"] == "the record keeps nothing of this run"


def test_leakage_tables_name_the_runs_folders(tmp_path):
    header = ",".join(["leak_pa", "polarity", *COLUMNS, "tolerated"])
    (tmp_path / "tt.csv").write_text(
        f"{header}\n0.1,opposite,operating point,3.48,3.47,3.48,-2.29,0.1327,4.35,4.37,yes\n"
        "1.5,same,no operating point: ngspice fell back,,,,,,,,no\n"
    )
    (tmp_path / "leak_max.csv").write_text("corner,polarity,leak_max_pa,first_failing_pa\ntt,same,3,4\n")
    runs = {folder_name(corner, changes): result for (corner, changes), result in saved_runs(tmp_path).items()}
    assert set(runs) == {"tt_leak_1e-13_polarity_-1.0", "tt_leak_1.5e-12_polarity_1.0"}
    figures, reason = runs["tt_leak_1e-13_polarity_-1.0"]
    assert (figures["shift_mv"], figures["vd_mv"], reason) == (3.48, -2.29, None)
    assert runs["tt_leak_1.5e-12_polarity_1.0"] == ({}, "no operating point: ngspice fell back")


@pytest.mark.parametrize(
    "spoil, words",
    [
        (lambda tmp_path, folder: (tmp_path / "build" / "burst.log").write_text("row excursion, not measured\n"), "holds no line for the burst run"),
        (lambda tmp_path, folder: (folder / "values.csv").write_text("row,where,value,unit,netlist\nexcursion,a leak=1e-13,high,mV,schematic\n"), "no number"),
        (lambda tmp_path, folder: (folder / "values.csv").write_text("row,where,value,unit,netlist\nexcursion,c,1,mV,schematic\n"), "no run of the call"),
        (lambda tmp_path, folder: (folder / "command").write_text("signoff run config.toml\n"), "is not a signoff sim call"),
        (lambda tmp_path, folder: (folder / "values.csv").unlink(), "cannot read"),
    ],
)
def test_missing_or_garbled_input_fails(tmp_path, capsys, spoil, words):
    folder = record(tmp_path)
    place = build(tmp_path)
    spoil(tmp_path, folder)
    code, _ = made(folder, "--build", str(place))
    assert code == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("leak, polarity", [("some", "same"), ("nan", "same"), ("0.1", "both")])
def test_leakage_table_with_a_garbled_run_fails(tmp_path, leak, polarity):
    header = ",".join(["leak_pa", "polarity", *COLUMNS, "tolerated"])
    (tmp_path / "tt.csv").write_text(f"{header}\n{leak},{polarity},operating point,1,1,1,0,0.1,1,1,yes\n")
    with pytest.raises(MeasureError, match="names no leakage"):
        saved_runs(tmp_path)
