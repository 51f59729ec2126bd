import pytest

from measure import MeasureError
from measure.results import BEGIN, END, RST_BEGIN, RST_END, main

LIMITS = """
[[spec]]
about = "Phase margin of the differential loop"
name = "pm_dm"
unit = "deg"
figure = "dmloop.pm_deg"
min = 55

[[spec]]
name = "model_noise"
figure = "model.noise_err_db"
max = 1.5
unit = "dB"
about = "Model charge noise against .noise"
"""

CONFIG = """
include = "{limits}"

[[cell]]
name = "ota_pair"
layout = "build/gds/ota_pair.gds"

[[cell]]
name = "cgm_ref"
"""

SUMMARY = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the differential loop | at least 55 | 83.347 | deg | ss_cold | 83.347 | 84.278 | met on the schematic |
| Model charge noise against .noise | at most 1.5 |  | dB |  |  |  | not measured |
"""


def setup(tmp_path, summary=SUMMARY, readme=None):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(limits=limits))
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "table.md").write_text(summary)
    path = tmp_path / "README.md"
    path.write_text(readme if readme is not None else f"# top\n\n{BEGIN}\nold line\n{END}\n\n## after\n")
    return path, tmp_path / "run", config


def test_rewrites_only_between_the_markers(tmp_path):
    readme, run, config = setup(tmp_path)
    main([str(readme), str(run), str(config), ".ci/run"])
    text = readme.read_text()
    assert "old line" not in text
    assert text.startswith("# top\n\n" + BEGIN + "\n")
    assert text.endswith(END + "\n\n## after\n")
    assert "| pm_dm | at least 55 deg | 83.347 deg | ss_cold | 83.347 to 84.278 | schematic, extracted ota_pair | met on the schematic |" in text
    assert "| model_noise | at most 1.5 dB | no figure |  |  |  | not measured |" in text


def test_a_row_unknown_to_the_configuration_fails(tmp_path):
    readme, run, config = setup(tmp_path, summary=SUMMARY.replace("differential loop", "other loop", 1))
    with pytest.raises(MeasureError, match="no row"):
        main([str(readme), str(run), str(config), ".ci/run"])


def test_a_readme_without_its_markers_fails(tmp_path):
    readme, run, config = setup(tmp_path, readme="# top\n")
    with pytest.raises(MeasureError, match="markers"):
        main([str(readme), str(run), str(config), ".ci/run"])
    assert readme.read_text() == "# top\n"


def test_a_missing_summary_fails(tmp_path):
    readme, run, config = setup(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        main([str(readme), str(run), str(config), ".ci/run"])


def test_model_row_names_its_view(tmp_path):
    summary = SUMMARY.replace("| at most 1.5 |  | dB |  |  |  | not measured |", "| at most 1.5 | 0.0837 | dB | ff_hot | 0.0077 | 0.0837 | met on the schematic |")
    readme, run, config = setup(tmp_path, summary=summary)
    main([str(readme), str(run), str(config), ".ci/run"])
    assert "| model_noise | at most 1.5 dB | 0.0837 dB | ff_hot | 0.0077 to 0.0837 | model against the schematic, extracted ota_pair | met on the schematic |" in readme.read_text()


def test_rst_file_gets_a_list_table(tmp_path):
    readme, run, config = setup(tmp_path)
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(f"Results\n=======\n\n{RST_BEGIN}\nold\n{RST_END}\n\nAfter\n")
    main([str(datasheet), str(run), str(config), ".ci/run"])
    text = datasheet.read_text()
    assert "\nold\n" not in text
    assert "   * - pm_dm\n     - at least 55 deg\n     - 83.347 deg\n     - ss_cold\n" in text
    assert text.index(RST_BEGIN) < text.index(".. list-table::") < text.index(RST_END)
    assert text.endswith(RST_END + "\n\nAfter\n")


def test_rst_file_needs_rst_markers(tmp_path):
    readme, run, config = setup(tmp_path)
    datasheet = tmp_path / "datasheet.rst"
    datasheet.write_text(f"{BEGIN}\n{END}\n")
    with pytest.raises(MeasureError, match="markers"):
        main([str(datasheet), str(run), str(config), ".ci/run"])
