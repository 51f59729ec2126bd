import pytest

from measure import MeasureError
from measure.results import BEGIN, END, main

LIMITS = """
[[spec]]
about = "Phase margin of the differential loop"
name = "pm_dm"
unit = "deg"
figure = "dmloop.pm_deg"
min = 55

[[spec]]
name = "model_noise"
figure = "model.err_db"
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
