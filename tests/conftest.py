import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
LINE = re.compile(r"^(\d+)/(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def write_case(name, folder, mirror=False, turn=False):
    """Turn a case of rectangles in um into a GDS with one top cell, mirrored in x
    or turned by 90 degrees if asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for number, text in enumerate((CASES / name).read_text().splitlines(), 1):
        text = text.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        if match is None:
            raise ValueError(f"{name}:{number}: cannot parse {text!r}")
        layer, datatype = int(match[1]), int(match[2])
        x1, y1, x2, y2 = (float(value) for value in match.groups()[2:])
        if mirror:
            x1, x2 = -x2, -x1
        if turn:
            x1, y1, x2, y2 = -y2, x1, -y1, x2
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    suffix = "_mirrored" * mirror + "_turned" * turn
    path = folder / name.replace(".txt", suffix + ".gds")
    layout.write(str(path))
    return path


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
