import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def ngspice_case(tmp_path_factory):
    # the simulator's own output for the cases in tests/cases, made afresh on every test run
    folder = tmp_path_factory.mktemp("ngspice")
    made = {}

    def make(name):
        if name not in made:
            if shutil.which("ngspice") is None:
                pytest.fail("ngspice is not on the path, so the simulator's test cases cannot be made")
            deck = CASES / f"{name}.cir"
            shutil.copy(deck, folder / deck.name)
            result = subprocess.run(
                ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120
            )
            output = folder / f"{name}.txt"
            if result.returncode != 0 or not output.exists():
                pytest.fail(f"ngspice did not write {output.name}: {result.stderr.strip()[-300:]}")
            made[name] = output
        return made[name]

    return make


def write_intended_state(folder):
    # the files that measure.state.require reads, for a run at its intended operating point
    (folder / "state.txt").write_text("sp = 1.485\nsn = 1.486\noutp = 1.485\noutn = 1.485\nvres = 0.043\nsettle = 0.001\n")
    (folder / "run.log").write_text("No. of Data Rows : 1\n")


@pytest.fixture
def run_post(monkeypatch, capsys):
    # a post's main in a run folder, as signoff calls it: its exit code and what it printed
    def run(main, folder):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = 0
        try:
            main([])
        except SystemExit as exit:
            code = exit.code
        return code, capsys.readouterr()

    return run
