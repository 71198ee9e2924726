import os
import sys

import klayout.db as kdb

# klayout -r does not put the script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, microns, read_devices, um  # noqa: E402

NETLIST = "netlist/feedback.spice"
OUTPUT = "build/gds/feedback.gds"

drawing = Drawing("feedback")
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect, square, place = drawing.rect, drawing.square, drawing.place

PAD = 0.39
CUT = 0.19
STUB = 1.0

ROW_PITCH = 2.5
ROW_Y = 1.5
RESISTOR_X = 4.2
TIE_X = 395.3
WELL = (2.5, 0.5, 397.0, 56.0)

C2_Y = 2.05
C2_X = 47.8
C2_GAP = 4.0
# the middle gap is wider, since out and tap both drop to their stubs there
C2_MIDDLE_GAP = 6.0
TAP_Y = 30.75

DUMMY = {"w": "1u", "l": "389u"}


def stack(x, y, low, high):
    """Via stack with pads from metal level low up to high (1 to 5)."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for level in range(low, high + 1):
        square(metals[level - 1], x, y, PAD)
    for level in range(low, high):
        square(f"Via{level}", x, y, CUT)


def top_via(x, y):
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 1.0)


def stub(net, x, y):
    """Vertical Metal3 port stub from the strip's bottom edge up to y."""
    rect("Metal3", x - STUB / 2, 0.0, x + STUB / 2, y)
    top.shapes(layer["Metal3.text"]).insert(kdb.Text(net, kdb.Trans(um(x), um(0.5))))


# sizes from the schematic, by instance name

sizes = read_devices(NETLIST, "feedback")


# resistor row, bottom to top: dummy, r2_1 to r2_10, r1, r2_19 down to r2_11, dummy
# r1 sits beside r2_19, so tap is one short link, and the odd unit of r2 falls below r1

ROWS = ([None] + [f"xr2_{index}" for index in range(1, 11)] + ["xr1"]
        + [f"xr2_{index}" for index in range(19, 10, -1)] + [None])
heads = []
for row, name in enumerate(ROWS):
    size = sizes[name] if name else DUMMY
    length = microns(size["l"])
    y = ROW_Y + row * ROW_PITCH
    shapes = place("rppd", {"w": size["w"], "l": size["l"], "b": "0"}, RESISTOR_X + length, y, 1)
    heads.append(shapes("Metal1"))


def link(lower, upper, side):
    below, above = heads[lower][side], heads[upper][side]
    rect("Metal1", below.left, below.bottom, below.right, above.top)


# series links at alternate ends; r2_10 on row 10 reaches r2_11 on row 20 over a metal2 jump
for row in range(1, 10):
    link(row, row + 1, 0 if row % 2 else 1)
link(11, 12, 0)
for row in range(12, 20):
    link(row, row + 1, 1 if row % 2 == 0 else 0)

jump_low, jump_high = heads[10][1].center(), heads[20][1].center()
stack(jump_low.x, jump_low.y, 1, 2)
stack(jump_high.x, jump_high.y, 1, 2)
rect("Metal2", jump_low.x - PAD / 2, jump_low.y, jump_high.x + PAD / 2, jump_high.y)

# n-well on vcm under every unit, its tie at the right end

rect("NWell", *WELL)
place("ntap1", {"w": "1u", "l": "54.5u"}, TIE_X, 1.0)
tie = TIE_X + 0.92

# r1's far head and both shorted dummies on vcm
head = heads[11][1]
rect("Metal1", head.left, head.bottom, tie, head.top)
for row in (0, len(ROWS) - 1):
    head = heads[row][0]
    rect("Metal1", head.left, head.bottom, tie, head.top)

place("ptap1", {"w": "1u", "l": "54u"}, 0.03, 1.0)

# c2, four units in a row over the resistors, left to right

plates = []
x = C2_X
for index in range(1, 5):
    size = sizes[f"xc2_{index}"]
    shapes = place("cmim", {"w": size["w"], "l": size["l"]}, x + 0.6, C2_Y)
    plate = shapes("Metal5")[0]
    plates.append(plate)
    x = plate.right + (C2_MIDDLE_GAP if index == 2 else C2_GAP)

# bottom plates on out, joined in metal5 beside the outer gaps and along the bottom of the middle one
for left, right in ((0, 1), (2, 3)):
    rect("Metal5", plates[left].right, plates[left].bottom, plates[right].left, plates[left].top)
middle = plates[1].right
rect("Metal5", middle, plates[1].bottom, plates[2].left, plates[1].bottom + 6.5)

# top plates on tap through one topmetal1 strip, which also runs left to the r1 link
tap_link = heads[11][0].center().x, TAP_Y
rect("TopMetal1", tap_link[0] - 1.0, TAP_Y - 1.0, plates[3].left + 1.6, TAP_Y + 1.0)
top_via(*tap_link)
stack(*tap_link, 1, 5)

# out and tap drop to their stubs in the middle gap
out_x, tap_x = middle + 1.5, middle + 4.0
stack(out_x, 4.0, 3, 5)
stub("out", out_x, 4.5)
top_via(tap_x, TAP_Y)
stack(tap_x, TAP_Y, 3, 5)
stub("tap", tap_x, TAP_Y + 0.5)

# r2_1's free end joins the bottom plates along a metal5 strip
head = heads[1][1].center()
stack(head.x, head.y, 1, 5)
rect("Metal5", plates[3].right - 1.0, head.y - 1.0, head.x + PAD / 2, head.y + 1.0)

# vcm and vss stubs at the ends
stack(TIE_X + 0.5, 1.6, 1, 3)
stub("vcm", TIE_X + 0.5, 2.0)
stack(0.53, 1.6, 1, 3)
stub("vss", 0.53, 2.0)

drawing.write(OUTPUT)
