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


BROKEN_LAYOUTS = ["absent", "noise", "empty", "text", "truncated", "no_cell", "two_tops"]


def write_broken_layout(kind, folder):
    """A GDS that no layout check can read or judge, and the message it must give."""
    path = folder / f"{kind}.gds"
    contents = {"noise": bytes(range(256)) * 16, "empty": b"", "text": b"not a layout\n"}
    if kind == "absent":
        return path, "no such file"
    if kind in contents:
        path.write_bytes(contents[kind])
        return path, "cannot read layout"
    layout = db.Layout()
    names = {"no_cell": [], "truncated": ["TOP"], "two_tops": ["FIRST", "SECOND"]}[kind]
    for name in names:
        cell = layout.create_cell(name)
        for layer in ((1, 0), (8, 0), (14, 0)):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    if kind == "truncated":
        whole = path.read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
        return path, "cannot read layout"
    return path, {"no_cell": "no top cell", "two_tops": "expected one"}[kind]


def run_layout_check(script, path):
    result = subprocess.run([sys.executable, str(script), str(path)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def assert_cannot_run(script, path, message):
    """A layout check that cannot judge its input exits 2, says fail, prints no figure
    and gives the reason."""
    status, stdout, stderr = run_layout_check(script, path)
    name = script.stem
    assert status == 2
    assert re.findall(rf"^{name} = (\S+)$", stdout, re.MULTILINE) == ["fail"]
    assert f"{name}_" not in stdout
    assert message in stderr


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
