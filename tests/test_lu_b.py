import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, write_case

SCRIPT = ROOT / "layout" / "lu_b.py"


def run_check(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def figure(stdout):
    found = re.findall(r"^lu_b_farthest_um = (\S+)$", stdout, re.MULTILINE)
    assert len(found) == 1, stdout
    return float(found[0])


def verdict(stdout):
    found = re.findall(r"^lu_b = (\S+)$", stdout, re.MULTILINE)
    assert len(found) == 1, stdout
    return found[0]


# measured cases

@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("name, farthest, passes", [
    # far end of the 45 um row to a tie 1 um off its near end
    ("lu_b_strip_end_tie.txt", 46.0, False),
    ("lu_b_strip_tie_row.txt", 9.0, True),
    ("lu_b_strip_ring.txt", 5.0, True),
    ("lu_b_diagonal_tie.txt", math.hypot(31, 20), False),
    ("lu_b_limit_inside.txt", 19.5, True),
    ("lu_b_limit_outside.txt", 20.5, False),
])
def test_farthest_and_verdict(tmp_path, name, farthest, passes, mirror):
    status, stdout, stderr = run_check(write_case(name, tmp_path, mirror))
    assert figure(stdout) == pytest.approx(farthest, abs=0.01)
    assert verdict(stdout) == ("pass" if passes else "fail")
    assert status == (0 if passes else 1), stderr


def test_end_tie_lists_the_far_part(tmp_path):
    status, stdout, _ = run_check(write_case("lu_b_strip_end_tie.txt", tmp_path))
    boxes = re.findall(r"^  \((\S+), (\S+)\) to \((\S+), (\S+)\) um$", stdout, re.MULTILINE)
    assert status == 1
    assert len(boxes) == 1
    assert [float(value) for value in boxes[0]] == pytest.approx([19.0, 0.0, 45.0, 8.0], abs=0.01)


# inputs that must never pass

def assert_cannot_run(path, message):
    status, stdout, stderr = run_check(path)
    assert status == 2
    assert verdict(stdout) == "fail"
    assert "lu_b_farthest_um" not in stdout
    assert message in stderr


def test_missing_gds(tmp_path):
    assert_cannot_run(tmp_path / "absent.gds", "no such file")


@pytest.mark.parametrize("content", [bytes(range(256)) * 16, b"", b"not a layout\n"])
def test_garbage_gds(tmp_path, content):
    path = tmp_path / "garbage.gds"
    path.write_bytes(content)
    assert_cannot_run(path, "cannot read layout")


def test_truncated_gds(tmp_path):
    whole = write_case("lu_b_strip_end_tie.txt", tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_cannot_run(path, "cannot read layout")


def test_gds_without_cells(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert_cannot_run(path, "no top cell")


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("FIRST", "SECOND"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    assert_cannot_run(path, "expected one")


@pytest.mark.parametrize("name, message", [
    ("lu_b_no_tie.txt", "no substrate tie"),
    ("lu_b_tie_in_nwell.txt", "no substrate tie"),
])
def test_layouts_without_the_parts(tmp_path, name, message):
    assert_cannot_run(write_case(name, tmp_path), message)


def test_no_nplus_outside_a_well_passes_without_a_distance(tmp_path):
    status, stdout, _ = run_check(write_case("lu_b_nplus_in_nwell.txt", tmp_path))
    assert status == 0
    assert verdict(stdout) == "pass"
    assert "lu_b_farthest_um" not in stdout
    assert "no N+ active outside a well" in stdout
