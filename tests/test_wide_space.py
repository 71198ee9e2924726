import re

import pytest

from conftest import (BROKEN_LAYOUTS, ROOT, assert_cannot_run, run_layout_check,
                      write_broken_layout, write_case)

SCRIPT = ROOT / "layout" / "wide_space.py"
RULES = ["M1.e", "M1.f"] + [f"M{n}.{k}" for n in range(2, 6) for k in "ef"] + ["TM2.bR"]


def run_check(path):
    return run_layout_check(SCRIPT, path)


def counts(stdout):
    found = dict(re.findall(r"^(\S+): .* um: (\d+)$", stdout, re.MULTILINE))
    assert sorted(found) == sorted(RULES), stdout
    return {rule: int(count) for rule, count in found.items()}


def centres(stdout):
    return [(float(x), float(y)) for x, y in re.findall(r"^  at \((\S+), (\S+)\) um$", stdout,
                                                        re.MULTILINE)]


def verdict(stdout):
    found = re.findall(r"^wide_space = (\S+)$", stdout, re.MULTILINE)
    assert len(found) == 1, stdout
    return found[0]


# measured cases: the rule that fails, or None, and the centre of its one place

@pytest.mark.parametrize("turn", [False, True])
@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("name, rule, centre", [
    ("wide_space_m1_floor_near.txt", "M1.e", (5.8, 8.6)),
    ("wide_space_m1_floor_clear.txt", None, None),
    ("wide_space_m1_not_wide.txt", None, None),
    ("wide_space_m1_just_wide.txt", "M1.e", (5.0, 0.41)),
    ("wide_space_m1_short_run.txt", None, None),
    ("wide_space_m1_long_run.txt", "M1.e", (4.55, 2.1)),
    ("wide_space_m1_notch.txt", "M1.e", (6.0, 2.1)),
    ("wide_space_m3_near.txt", "M3.e", (5.0, 0.61)),
    ("wide_space_m3_clear.txt", None, None),
    ("wide_space_m4_plate_near.txt", "M4.f", (6.0, 12.25)),
    ("wide_space_m4_plate_clear.txt", None, None),
    ("wide_space_tm2_near.txt", "TM2.bR", (30.0, 8.0)),
])
def test_places_and_verdict(tmp_path, name, rule, centre, mirror, turn):
    status, stdout, stderr = run_check(write_case(name, tmp_path, mirror, turn))
    found = counts(stdout)
    assert found == {other: int(other == rule) for other in RULES}
    if rule is None:
        assert verdict(stdout) == "pass"
        assert status == 0, stderr
        return
    x, y = centre
    if mirror:
        x = -x
    if turn:
        x, y = -y, x
    assert centres(stdout) == [pytest.approx((x, y), abs=0.002)]
    assert verdict(stdout) == "fail"
    assert status == 1, stderr


# inputs that must never pass

@pytest.mark.parametrize("kind", BROKEN_LAYOUTS)
def test_unreadable_or_unjudged_gds(tmp_path, kind):
    assert_cannot_run(SCRIPT, *write_broken_layout(kind, tmp_path))


def test_layout_without_metal(tmp_path):
    assert_cannot_run(SCRIPT, write_case("wide_space_no_metal.txt", tmp_path), "no metal")
