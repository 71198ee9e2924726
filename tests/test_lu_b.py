import math
import re

import pytest

from conftest import (BROKEN_LAYOUTS, ROOT, assert_cannot_run, run_layout_check,
                      write_broken_layout, write_case)

SCRIPT = ROOT / "layout" / "lu_b.py"


def run_check(path):
    return run_layout_check(SCRIPT, path)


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

@pytest.mark.parametrize("kind", BROKEN_LAYOUTS)
def test_unreadable_or_unjudged_gds(tmp_path, kind):
    assert_cannot_run(SCRIPT, *write_broken_layout(kind, tmp_path))


@pytest.mark.parametrize("name, message", [
    ("lu_b_no_tie.txt", "no substrate tie"),
    ("lu_b_tie_in_nwell.txt", "no substrate tie"),
])
def test_layouts_without_the_parts(tmp_path, name, message):
    assert_cannot_run(SCRIPT, write_case(name, tmp_path), message)


def test_no_nplus_outside_a_well_passes_without_a_distance(tmp_path):
    status, stdout, _ = run_check(write_case("lu_b_nplus_in_nwell.txt", tmp_path))
    assert status == 0
    assert verdict(stdout) == "pass"
    assert "lu_b_farthest_um" not in stdout
    assert "no N+ active outside a well" in stdout
