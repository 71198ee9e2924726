"""LU.b as the specification states it: every part of an N+ area outside a
well lies within 20 um of a substrate tie.

Usage: lu_b.py [GDS]   (default build/gds/dda.gds)

Exit status is 0 on a pass, 1 on a fail and 2 when the check cannot run. A cell
with substrate ties and no N+ outside a well passes with no distance printed; a
cell without ties cannot be judged.
"""

import math
import sys
from pathlib import Path

import klayout.db as db

DEFAULT_GDS = "build/gds/dda.gds"
LIMIT_UM = 20.0
DISC_SIDES = 256
LISTED_BOXES = 50

# kit layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)


class CheckError(Exception):
    pass


def load_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read layout ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def derive(layout, top):
    """N+ active in p-well and the p-well ties, derived as in the kit's DRC deck."""
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nsd_block = flat_region(layout, top, NSD_BLOCK)
    nwell = flat_region(layout, top, NWELL)
    pwell_block = flat_region(layout, top, PWELL_BLOCK)
    digisub = flat_region(layout, top, DIGISUB)

    # p-well is everything outside NWell, PWell:block and the rim of DigiSub
    chip = db.Region(top.bbox())
    digisub_rim = digisub - digisub.sized(-1)
    pwell = chip - pwell_block - nwell - digisub_rim

    # the channel under GatPoly counts as N+ active, as it does in the kit's deck
    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def disc(radius):
    # vertices are truncated towards the centre, so the polygon lies inside the circle
    points = []
    for k in range(DISC_SIDES):
        angle = 2 * math.pi * k / DISC_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """Part of nplus that is farther than radius (database units) from every tie."""
    if radius <= 0:
        return nplus - ties
    # grow only the ties that can reach, because the sum is the slow step
    near = ties.interacting(nplus.extents(radius + 1))
    return nplus - near.minkowski_sum(disc(radius))


def farthest(nplus, ties, dbu):
    """Distance in database units from the farthest N+ point to its nearest tie.

    The ties are grown by a 256-sided polygon inside the circle, first doubling the
    radius from 1 um and then bisecting it to one database unit. The answer is never
    below the true distance and at most 0.01 % plus two database units above it.
    """
    low, high = 0, round(1.0 / dbu)
    left = nplus
    while True:
        rest = beyond(left, ties, high)
        if rest.is_empty():
            break
        low, high, left = high, 2 * high, rest

    # only what is left at the last radius that failed can hold the farthest point
    while high - low > 1:
        middle = (low + high) // 2
        rest = beyond(left, ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    return high


def measure(path):
    layout, top = load_top(path)
    nplus, ties = derive(layout, top)
    if ties.is_empty():
        raise CheckError(f"{path}: no substrate tie in {top.name}")
    if nplus.is_empty():
        return None, []

    dbu = layout.dbu
    limit = round(LIMIT_UM / dbu)
    outside = beyond(nplus, ties, limit)
    outside.merge()
    boxes = [polygon.bbox().to_dtype(dbu) for polygon in outside.each()]
    return farthest(nplus, ties, dbu) * dbu, boxes


def main(argv):
    path = argv[1] if len(argv) > 1 else DEFAULT_GDS
    try:
        distance, boxes = measure(path)
    except CheckError as error:
        print(f"lu_b: {error}", file=sys.stderr)
        print("lu_b = fail")
        return 2

    if distance is None:
        print(f"lu_b: no N+ active outside a well in {path}, so nothing lies beyond a tie")
        print("lu_b = pass")
        return 0
    print(f"lu_b_farthest_um = {distance:.3f}")
    if boxes:
        print(f"lu_b: N+ farther than {LIMIT_UM:g} um from every tie, {len(boxes)} area(s):")
        for box in boxes[:LISTED_BOXES]:
            print(f"  ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
        if len(boxes) > LISTED_BOXES:
            print(f"  and {len(boxes) - LISTED_BOXES} more")
        print("lu_b = fail")
        return 1
    print("lu_b = pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
