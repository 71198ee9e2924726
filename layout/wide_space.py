"""The space beside wide metal as the specification states it: 0.22 um on Metal1
beside a line wider than 0.3 um, and 0.24 um on Metal2 to Metal5 beside one wider
than 0.39 um, over a parallel run above 1 um; 0.6 um where width and run pass
10 um; 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um.

Usage: wide_space.py [GDS]   (default build/gds/servo.gds)

A line is wide where the merged metal survives an opening by half the width. Each
space is measured between the whole metal and its wide part, edge to edge across
the gap and with no shielding, so the wide line's own polygon does not hide its
neighbour. Only facing edges whose projection on each other is longer than the
run count. Each place that breaks a rule is printed once, at its centre.

Exit status is 0 on a pass, 1 on a fail and 2 when the check cannot run. A
layout with no metal on any of these layers cannot be judged.
"""

import sys

import klayout.db as db

from lu_b import CheckError, flat_region, load_top

DEFAULT_GDS = "build/gds/servo.gds"
LISTED_PLACES = 50

# (rule, layer name, (layer, datatype), wider than, run above, space), all in um
RULES = [("M1.e", "Metal1", (8, 0), 0.3, 1.0, 0.22),
         ("M1.f", "Metal1", (8, 0), 10.0, 10.0, 0.6)]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    RULES += [(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
              (f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6)]
RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


def places(metal, width, run, space):
    """Merged areas between facing edges closer than space, beside a part of metal
    wider than width, over a run above run (all in database units)."""
    half = width // 2
    wide = metal.sized(-half).sized(half) & metal
    pairs = metal.separation_check(wide, space, False, db.Metrics.Projection, None, run + 1,
                                   None, False)
    found = pairs.polygons()
    found.merge()
    return found


def measure(path):
    """{rule: [centre of each place in um]} for every rule of the specification."""
    layout, top = load_top(path)
    dbu = layout.dbu
    metals = {layer: flat_region(layout, top, layer) for _, _, layer, _, _, _ in RULES}
    if all(metal.is_empty() for metal in metals.values()):
        raise CheckError(f"{path}: no metal on any checked layer in {top.name}")
    found = {}
    for rule, _, layer, width, run, space in RULES:
        region = places(metals[layer], round(width / dbu), round(run / dbu), round(space / dbu))
        found[rule] = [polygon.bbox().center().to_dtype(dbu) for polygon in region.each()]
    return found


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_GDS
    try:
        found = measure(path)
    except CheckError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        print("wide_space = fail")
        return 2

    total = 0
    for rule, name, _, width, run, space in RULES:
        centres = found[rule]
        total += len(centres)
        print(f"{rule}: {space:g} um beside {name} wider than {width:g} um over a run above "
              f"{run:g} um: {len(centres)}")
        for centre in centres[:LISTED_PLACES]:
            print(f"  at ({centre.x:.3f}, {centre.y:.3f}) um")
        if len(centres) > LISTED_PLACES:
            print(f"  and {len(centres) - LISTED_PLACES} more")
    print(f"wide_space_places = {total}")
    print("wide_space = " + ("fail" if total else "pass"))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
