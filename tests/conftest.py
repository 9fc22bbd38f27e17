import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_ngspice(deck_name, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the deck tests need it")
    shutil.copy(CASES / deck_name, folder / deck_name)
    result = subprocess.run(
        [ngspice, "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    def run(deck_name):
        folder = tmp_path_factory.mktemp(Path(deck_name).stem)
        return run_ngspice(deck_name, folder)

    return run


@pytest.fixture
def cases():
    return CASES
