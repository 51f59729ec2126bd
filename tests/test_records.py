import pytest

from measure import MeasureError
from measure.records import headroom, main, worst_and_best

LIMITS = """
[[spec]]
name = "pm_dm"
figure = "dmloop.pm_deg"
min = 55
unit = "deg"
about = "Phase margin of the differential loop"
"""

CONFIG = """
include = "{limits}"

[[spec]]
name = "fb_window"
figure = "gain.fp_khz"
min = 0.004
max = 0.040
unit = "kHz"
samples = 30
about = "Feedback pole between 4 and 40 Hz"
"""

DECK = """* run at ss, 3 V, -40 C
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_bcs
.lib /kit/cornerCAP.lib cap_bcs
.temp -40
.param vdd=3.0
"""

CELLS = "* ota_pair, extracted by Magic\n.subckt ota_pair\n.ends\n* cfb_array, extracted by Magic\n.subckt cfb_array\n.ends\n"

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def config(folder):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(CONFIG.format(limits=folder / "limits.toml"))
    return folder / "config.toml"


def signoff_run(folder, name, margin=83.77, poles=(0.0176,), log="Note: Dynamic gmin stepping completed\n", cells=CELLS):
    run = folder / name
    setup = config(folder)
    (folder / f"{name}.command").write_text(
        f"signoff sim {setup} dmloop gain --corner ss_bcs_cold -j 3 --out {run}\n"
    )
    (folder / f"{name}.log").write_text(
        f"dmloop ss_bcs_cold: release=0.0009, pm_deg={margin}, ugf_mhz=27.5\n"
        "row pm_dm, met on the schematic: 83.77 deg (at least 55) at ss_bcs_cold\n"
    )
    samples = [f"ss_bcs_cold_sample_{index + 1}" for index in range(len(poles))]
    for bench, corners in (("dmloop", ["ss_bcs_cold"]), ("gain", samples)):
        for corner in corners:
            place = run / "spec" / bench / corner
            place.mkdir(parents=True)
            (place / "run.sp").write_text(DECK)
            (place / "run.log").write_text(log)
            (place / "cells.spice").write_text(cells)
    margin_row = f"| at least 55 | {margin} | deg | ss_bcs_cold | {margin} | {margin} | met on the schematic |"
    pole_row = f"| at least 0.004, at most 0.04 | {poles[0]} | kHz | ss_bcs_cold sample 1 | {min(poles)} | {max(poles)} | met |"
    (run / "spec" / "table.md").write_text(
        HEADER
        + f"| Phase margin of the differential loop {margin_row}\n"
        + f"| Feedback pole between 4 and 40 Hz {pole_row}\n"
    )
    values = "row,where,value,unit,netlist\n" + f"pm_dm,ss_bcs_cold,{margin},deg,schematic\n"
    values += "".join(f"fb_window,ss_bcs_cold sample {index + 1},{pole},kHz,schematic\n" for index, pole in enumerate(poles))
    (run / "spec" / "values.csv").write_text(values)
    return run


def page(kind, folder, *runs):
    output = folder / f"{kind}.rst"
    with pytest.raises(SystemExit) as exit:
        main([kind, str(output), f"make {kind}", *[f"{name}={folder / name}" for name in runs]])
        raise SystemExit(0)
    return exit.value.code, output.read_text() if output.exists() else ""


def test_crossings_page_lists_every_row(tmp_path):
    signoff_run(tmp_path, "ss_bcs_cold")
    code, text = page("crossings", tmp_path, "ss_bcs_cold")
    assert code == 0
    assert "``make crossings``" in text
    assert "ss_bcs_cold: ss with bcs passives, 3 V, -40 C" in text
    lines = [line.split() for line in text.splitlines()]
    assert ["pm_dm", "dmloop.pm_deg", "at", "least", "55", "83.77", "deg", "met"] in lines
    assert ["fb_window", "gain.fp_khz", "at", "least", "0.004,", "at", "most", "0.04", "0.0176", "kHz", "met"] in lines


def test_unjudged_row_shows_the_printed_figure(tmp_path):
    run = signoff_run(tmp_path, "ss_bcs_cold", margin=0.5)
    table = (run / "spec" / "table.md").read_text()
    table = table.replace("| 0.5 | deg | ss_bcs_cold | 0.5 | 0.5 | met on the schematic |", "|  | deg |  |  |  | not measured |")
    (run / "spec" / "table.md").write_text(table)
    values = "row,where,value,unit,netlist\nfb_window,ss_bcs_cold sample 1,0.0176,kHz,schematic\n"
    (run / "spec" / "values.csv").write_text(values)
    (tmp_path / "ss_bcs_cold.log").write_text(
        "dmloop ss_bcs_cold: release=0.0009, pm_deg=0.5, ugf_mhz=27.5\n"
        "row pm_dm, not measured: pm_deg is 0.5 against at least 55 deg\n"
    )
    code, text = page("crossings", tmp_path, "ss_bcs_cold")
    assert code == 1
    assert ["pm_dm", "dmloop.pm_deg", "at", "least", "55", "0.5", "deg", "not", "measured"] in [line.split() for line in text.splitlines()]
    assert "signoff on pm_dm: not measured: pm_deg is 0.5 against at least 55 deg" in text


def test_transient_operating_point_fails_the_run(tmp_path):
    signoff_run(tmp_path, "ss_bcs_cold", log="Warning: Transient op started\n")
    code, text = page("crossings", tmp_path, "ss_bcs_cold")
    assert code == 1
    assert "fell back to a transient one" in text
    assert any(line.split()[-1:] == ["missed"] for line in text.splitlines())


@pytest.mark.parametrize(
    "damage, reason",
    [
        (lambda run: (run / "spec" / "table.md").unlink(), "cannot read"),
        (lambda run: (run / "spec" / "values.csv").write_text("row,where,value\npm_dm,ss_bcs_cold,abc\n"), "no number"),
        (lambda run: (run / "spec" / "table.md").write_text("| Row | Limit |\n"), "does not start with the header"),
        (lambda run: (run / "spec" / "dmloop" / "ss_bcs_cold" / "cells.spice").write_text("* ota_pair\n"), "from the schematic"),
        (lambda run: (run / "spec" / "gain" / "ss_bcs_cold_sample_1" / "run.sp").write_text("* nothing\n"), "does not name"),
    ],
)
def test_missing_or_garbled_run_gives_no_figure(tmp_path, capsys, damage, reason):
    damage(signoff_run(tmp_path, "ss_bcs_cold"))
    code, text = page("crossings", tmp_path, "ss_bcs_cold")
    assert code == 1
    assert "These runs gave no figure" in text
    assert reason in capsys.readouterr().err


def test_missing_command_fails(tmp_path, capsys):
    signoff_run(tmp_path, "ss_bcs_cold")
    (tmp_path / "ss_bcs_cold.command").unlink()
    code, _ = page("crossings", tmp_path, "ss_bcs_cold")
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


def test_mismatch_page_gives_worst_best_and_spread(tmp_path):
    signoff_run(tmp_path, "gain_ss_cold", poles=(0.0176, 0.0045, 0.031, 0.012))
    code, text = page("mismatch", tmp_path, "gain_ss_cold")
    assert code == 0
    row = next(line.split() for line in text.splitlines() if line.startswith("fb_window"))
    assert row[-8:] == ["0.0045", "ss_bcs_cold", "sample", "2", "0.012", "0.01119", "4", "met"]


def test_mismatch_page_reads_printed_samples_when_a_run_failed(tmp_path):
    run = signoff_run(tmp_path, "gain_ss_cold", poles=(0.0176, 0.0045, 0.031, 0.012))
    for index, pole in enumerate((0.0176, 0.0045, 0.031, 0.012), start=1):
        (run / "spec" / "gain" / f"ss_bcs_cold_sample_{index}" / "post.log").write_text(f"err_pct = 0.7\nfp_khz = {pole}\n")
    (run / "spec" / "gain" / "ss_bcs_cold_sample_3" / "post.log").unlink()
    values = (run / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(line for line in values if not line.startswith("fb_window")) + "\n")
    table = (run / "spec" / "table.md").read_text().replace("| met |", "| not measured |")
    (run / "spec" / "table.md").write_text(table)
    code, text = page("mismatch", tmp_path, "gain_ss_cold")
    assert code == 1
    row = next(line.split() for line in text.splitlines() if line.startswith("fb_window"))
    assert row[-10:] == ["0.0045", "ss_bcs_cold", "sample", "2", "0.012", "0.006573", "3", "printed", "not", "measured"]


def test_mismatch_page_leaves_out_a_sample_whose_post_failed(tmp_path):
    # the deck printed its figure, but the post found a transient operating point
    poles = (0.0176, 0.012, 0.031)
    run = signoff_run(tmp_path, "gain_ss_cold", poles=poles)
    for index, pole in enumerate(poles, start=1):
        (run / "spec" / "gain" / f"ss_bcs_cold_sample_{index}" / "post.log").write_text(f"err_pct = 0.7\nfp_khz = {pole}\n")
    failed_run = run / "spec" / "gain" / "ss_bcs_cold_sample_2"
    (failed_run / "run.log").write_text("Note: Transient op started\nfp_khz = 0.0001\n")
    (failed_run / "post.log").write_text("measure.gain: ngspice fell back to a transient operating point, so the state is not the circuit's\n")
    values = (run / "spec" / "values.csv").read_text().splitlines()
    (run / "spec" / "values.csv").write_text("\n".join(line for line in values if not line.startswith("fb_window")) + "\n")
    table = (run / "spec" / "table.md").read_text().replace("| met |", "| not measured |")
    (run / "spec" / "table.md").write_text(table)
    code, text = page("mismatch", tmp_path, "gain_ss_cold")
    assert code == 1
    row = next(line.split() for line in text.splitlines() if line.startswith("fb_window"))
    assert "0.0001" not in row
    assert row[-4:] == ["2", "printed", "not", "measured"]


@pytest.mark.parametrize("values", [[0.8, 2.5, 1.1], [2.5, 1.1, 0.8]])
def test_worst_follows_the_limit_in_either_order(values):
    assert worst_and_best({"min": None, "max": 3}, values) == (2.5, 0.8)
    assert worst_and_best({"min": 40, "max": None}, [value * 40 for value in values]) == (32, 100)
    window = [value * 0.016 for value in values]
    assert worst_and_best({"min": 0.004, "max": 0.040}, window) == pytest.approx((0.04, 0.0128))


def sideband_run(folder, post):
    run = folder / "corners"
    (folder / "corners.command").write_text(f"signoff sim {config(folder)} sideband --corner tt -j 3 --out {run}\n")
    place = run / "spec" / "sideband" / "tt"
    place.mkdir(parents=True)
    (place / "run.sp").write_text(DECK + "tran 1u 3m 0 1u uic\ntran 0.5u 50m 0 0.5u\n")
    (place / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    (place / "cells.spice").write_text(CELLS)
    (place / "post.log").write_text(post)


def test_sideband_page(tmp_path, capsys):
    figures = "carrier_mv = 201.8\ntone_mv = 10\nlower_uv_per_v = 12.8\nupper_uv_per_v = 11.7\n"
    figures += "floor_uv_per_v = 3.41\nchange_pct = 4.2\nbaseband_uv_per_v = 8058\nwindow_ms = 40\n"
    sideband_run(tmp_path, figures)
    code, text = page("sideband", tmp_path, "corners")
    assert code == 0
    assert "for 50 ms at a largest step of 0.5 us" in text
    assert ["tt", "ss", "3", "-40", "201.8", "10", "12.8", "11.7", "3.41", "4.2", "8058", "40"] in [
        line.split() for line in text.splitlines()
    ]

    (tmp_path / "short").mkdir()
    sideband_run(tmp_path / "short", figures.replace("floor_uv_per_v = 3.41\n", ""))
    code, text = page("sideband", tmp_path / "short", "corners")
    assert code == 1
    assert "lacks floor_uv_per_v" in capsys.readouterr().err


def test_headroom_names_the_worst_device(tmp_path):
    assert headroom(tmp_path) is None
    place = tmp_path / "spec" / "op" / "ss_bcs_hot"
    place.mkdir(parents=True)
    (place / "op_table.txt").write_text("device cell\n\nworst judged margin 35.9 mV at xcmfb.xmtc\n")
    assert headroom(tmp_path) == "worst judged margin as 35.9 mV at ``xcmfb.xmtc``"
    (place / "op_table.txt").write_text("device cell\n")
    with pytest.raises(MeasureError, match="does not name"):
        headroom(tmp_path)
