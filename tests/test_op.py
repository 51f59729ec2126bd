import re

import pytest

from measure import MeasureError
from measure.op_page import main as page_main
from measure.op_page import page
from measure.op import COLUMNS, analyse, expected_devices, format_report, main, read_table, subcircuit_devices, worst

NETLIST = """.subckt block VDD VSS IN OUT BIAS
* tail and cascode
XMT TC BIAS VDD VDD sg13_hv_pmos w=16u l=2u ng=4
XMC OUT BIAS TC VDD sg13_hv_pmos w=8u l=0.5u ng=1
XMN OUT IN VSS VSS sg13_hv_nmos
+ w=3.2u l=5.25u ng=1
XMD TC TC TC TC sg13_hv_pmos w=1u l=1u ng=1
XC1 OUT VSS cparasitic c=10f
.ends block
"""

EXPECTED = {
    "xota.xmtc": ("ota", -1),
    "xota.xmcn1": ("ota", 1),
    "xbias.xmn1": ("bias", 1),
    "xref.xms2": ("cgm_ref", 1),
}


def row(device, ctype, vds, vdss, sdint=1):
    return f"{device} {ctype} {sdint} {vds} {vdss} 1.1 0.7 5.0E-05 3.0E-04"


def write_table(folder, rows, header=" ".join(COLUMNS)):
    (folder / "op.txt").write_text("\n".join([header, *rows]) + "\n")
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    (folder / "state.txt").write_text(STATE)


STATE = "sp = 1.485\nsn = 1.486\noutp = 1.485\noutn = 1.485\nvres = 0.043\nsettle = 0.001\n"


def standard_rows(tail=0.40, cascode=0.60, bias=0.50):
    return [
        row("xota.xmtc", -1, tail, 0.20),
        row("xota.xmcn1", 1, cascode, 0.25),
        row("xbias.xmn1", 1, bias, 0.30),
        row("xref.xms2", 1, 0.002, 0.16),
    ]


def test_known_margins(tmp_path):
    write_table(tmp_path, standard_rows())
    result = {line["device"]: line for line in analyse(tmp_path, EXPECTED)}
    assert result["xota.xmtc"]["margin_mv"] == pytest.approx(400 - 200 - 75)
    assert result["xota.xmcn1"]["margin_mv"] == pytest.approx(600 - 250 - 120)
    assert result["xbias.xmn1"]["margin_mv"] == pytest.approx(500 - 300)
    assert worst(analyse(tmp_path, EXPECTED))["device"] == "xota.xmtc"


def test_power_down_switch_is_not_judged(tmp_path):
    expected = {**EXPECTED, "xcmfb.xmpdr": ("cmfb", -1)}
    write_table(tmp_path, [*standard_rows(), row("xcmfb.xmpdr", -1, 0.002, 2.1)])
    result = {line["device"]: line for line in analyse(tmp_path, expected)}
    assert result["xcmfb.xmpdr"]["margin_mv"] == pytest.approx(2 - 2100)
    assert not result["xcmfb.xmpdr"]["judged"]
    assert worst(analyse(tmp_path, expected))["device"] == "xota.xmtc"


def test_cgm_ref_is_listed_but_not_judged(tmp_path):
    write_table(tmp_path, standard_rows())
    result = analyse(tmp_path, EXPECTED)
    reference = next(line for line in result if line["device"] == "xref.xms2")
    assert reference["margin_mv"] < 0
    assert worst(result)["margin_mv"] == pytest.approx(125)
    assert "(not judged)" in format_report(result)


@pytest.mark.parametrize("tail, bias, device, expected", [(0.30, 0.50, "xota.xmtc", 25), (0.50, 0.33, "xbias.xmn1", 30)])
def test_worst_in_either_order(tmp_path, tail, bias, device, expected):
    write_table(tmp_path, standard_rows(tail=tail, bias=bias))
    low = worst(analyse(tmp_path, EXPECTED))
    assert low["device"] == device
    assert low["margin_mv"] == pytest.approx(expected)


def test_reversed_device_reads_negative(tmp_path):
    rows = standard_rows()
    rows[2] = row("xbias.xmn1", 1, 0.50, 0.30, sdint=-1)
    write_table(tmp_path, rows)
    assert worst(analyse(tmp_path, EXPECTED))["margin_mv"] == pytest.approx(-800)


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda rows: rows[:2] + rows[3:], "lacks 1 device(s): xbias.xmn1"),
        (lambda rows: rows + [row("xota.xmx", 1, 0.5, 0.2)], "no netlist has: xota.xmx"),
        (lambda rows: [rows[0], "xota.xmcn1 1 1 0.6", *rows[2:]], "line 3 has 4 fields"),
        (lambda rows: [rows[0], rows[1].replace("0.25", "$&vdss"), *rows[2:]], "vdss of xota.xmcn1 is '$&vdss'"),
        (lambda rows: [rows[0], rows[1].replace("0.25", "nan"), *rows[2:]], "vdss of xota.xmcn1 is nan"),
        (lambda rows: [rows[0].replace("xota.xmtc -1", "xota.xmtc 1"), *rows[1:]], "ctype 1"),
        (lambda rows: rows + [rows[0]], "appears twice"),
    ],
)
def test_garbled_table_fails(tmp_path, change, reason):
    write_table(tmp_path, change(standard_rows()))
    with pytest.raises(MeasureError, match=reason.replace("$", r"\$").replace("(", r"\(").replace(")", r"\)")):
        analyse(tmp_path, EXPECTED)


def test_missing_files_and_header_fail(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        analyse(tmp_path, EXPECTED)
    write_table(tmp_path, standard_rows(), header="device vds vdss")
    with pytest.raises(MeasureError, match="header"):
        read_table(tmp_path / "op.txt")
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log"):
        analyse(tmp_path, EXPECTED)


def test_transient_operating_point_fails(tmp_path):
    write_table(tmp_path, standard_rows())
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="transient"):
        analyse(tmp_path, EXPECTED)


def test_netlist_devices(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(NETLIST)
    assert subcircuit_devices(path, "block") == {"xmt": -1, "xmc": -1, "xmn": 1}
    with pytest.raises(MeasureError, match="no subcircuit other"):
        subcircuit_devices(path, "other")


def test_project_netlists_hold_the_blocks():
    devices = expected_devices()
    assert devices["xota.xmtc"] == ("ota", -1)
    assert devices["xota.xmcn1"] == ("ota", 1)
    assert devices["xcmfb.xmtc"][0] == "cmfb"
    assert not any(device.startswith("xota.xpair.") for device in devices)


def project_table(folder, vds=0.5, vdss=0.2):
    rows = [row(device, ctype, vds, vdss) for device, (_, ctype) in expected_devices().items()]
    rows = [line.replace(" 0.5 0.2 ", " 0.001 0.2 ") if line.startswith("xref.") else line for line in rows]
    write_table(folder, rows)


def test_entry_point(tmp_path, monkeypatch, capsys):
    project_table(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main([])
    # the injection amplifier's output devices carry the largest swing allowance, 0.2 V
    assert capsys.readouterr().out == "margin_mv = 100\n"
    assert "worst judged margin 100.0 mV at xicm.xmcb" in (tmp_path / "op_table.txt").read_text()


def test_entry_point_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    project_table(tmp_path)
    lines = (tmp_path / "op.txt").read_text().splitlines()
    (tmp_path / "op.txt").write_text("\n".join(line for line in lines if not line.startswith("xota.xmtc ")) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit:
        main([])
    assert exit.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "lacks 1 device(s): xota.xmtc" in captured.err

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(SystemExit):
        main([])
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def project_run(folder, vds, vdd, temperature):
    folder.mkdir()
    project_table(folder, vds=vds)
    (folder / "run.sp").write_text(
        f"* run at ss\n.lib models/cornerMOShv.lib mos_ss\n.temp {temperature}\n.param vdd={vdd}\n"
    )
    return folder


def test_page_lists_every_run(tmp_path):
    first = project_run(tmp_path / "first", 0.5, 3.0, 80)
    second = project_run(tmp_path / "second", 0.24, 3.6, -40)
    text, failures = page([("ss_hot", first), ("ff_cold", second)])
    assert failures == {}
    assert re.search(r"^ss_hot +ss +3 +80 +100 +xicm.xmcb +met$", text, re.MULTILINE)
    assert re.search(r"^ff_cold +ss +3.6 +-40 +-160 +xicm.xmcb +missed$", text, re.MULTILINE)
    assert re.search(r"^xota.xmtc +ota +225 +-35\*$", text, re.MULTILINE)
    assert "generated by ``make op``" in text


def test_page_records_a_failed_run_and_fails(tmp_path, capsys):
    first = project_run(tmp_path / "first", 0.5, 3.0, 80)
    second = project_run(tmp_path / "second", 0.5, 3.0, -40)
    (first / "run.sp").write_text(".temp 80\n")
    (second / "run.log").write_text("Note: Transient op started\n")
    text, failures = page([("ss_hot", first), ("ss_cold", second)])
    assert "does not name the process" in failures["ss_hot"]
    assert "transient" in failures["ss_cold"]
    assert re.search(r"^ss_cold +no figure$", text, re.MULTILINE)

    output = tmp_path / "page.rst"
    with pytest.raises(SystemExit) as exit:
        page_main([str(output), f"ss_hot={first}"])
    assert exit.value.code == 1
    assert "does not name the process" in capsys.readouterr().err
    assert "no figure" in output.read_text()

    output.unlink()
    with pytest.raises(SystemExit):
        page_main([str(output), "ss_hot"])
    assert "not NAME=FOLDER" in capsys.readouterr().err
    assert not output.exists()
