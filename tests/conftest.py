import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def run_ngspice(deck, folder):
    """Run a deck from tests/cases in folder and return its log."""
    # a missing simulator must fail the test, never skip it
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    return result.stdout


@pytest.fixture(scope="module")
def band_pass_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("band_pass")
    log = run_ngspice("band_pass.cir", folder)
    return folder, log
