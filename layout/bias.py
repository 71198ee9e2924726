import os
import sys

import klayout.db as kdb

# klayout -r does not put the script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

OUTPUT = "build/gds/bias.gds"

drawing = Drawing("bias")
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect, square, place = drawing.rect, drawing.square, drawing.place

PAD = 0.39
CUT = 0.19
STUB = 1.0
TOP = 20.0

SEGMENTS = 8
SEGMENT = 150.0
SEGMENT_X = 20.0
SEGMENT_PITCH = 2.0


def via1(x, y):
    square("Metal1", x, y, PAD)
    square("Via1", x, y, CUT)
    square("Metal2", x, y, PAD)


def stub(net, x, y):
    """Metal3 port stub from Metal2 at (x, y) up to the top edge."""
    square("Via2", x, y, CUT)
    rect("Metal3", x - STUB / 2, y - STUB / 2, x + STUB / 2, TOP)
    top.shapes(layer["Metal3.text"]).insert(kdb.Text(net, kdb.Trans(um(x), um(TOP - STUB / 2))))


def pmos(l, x, y):
    """Single-finger 8 um pmos with a poly pad and contacts below it; returns
    the source and drain strips and the gate pad."""
    shapes = place("pmosHV", {"w": "8u", "l": l, "ng": "1"}, x, y)
    source, drain = [box for box in shapes("Metal1") if box.height() > 1.0]
    finger = [box for box in shapes("GatPoly") if box.height() > 1.0][0]
    rect("GatPoly", finger.left, y - 1.0, finger.right, finger.bottom)
    count = max(1, int((finger.width() - 0.3) / 0.4))
    for index in range(count):
        square("Cont", finger.center().x + (index - (count - 1) / 2) * 0.4, y - 0.8, 0.16)
    gate = kdb.DBox(finger.left, y - 1.1, finger.right, y - 0.6)
    rect("Metal1", gate.left, gate.bottom, gate.right, gate.top)
    return source, drain, gate


def switch(kind, w, l, x, y, gate_x=None):
    """Single-finger device with one poly contact below its active, on a pad narrow
    enough for a strip to pass beside it; returns the two strips and the gate pad."""
    shapes = place(kind, {"w": w, "l": l, "ng": "1"}, x, y)
    left, right = [box for box in shapes("Metal1") if box.height() > 0.5]
    finger = [box for box in shapes("GatPoly") if box.height() > 0.5][0]
    if gate_x is None:
        gate_x = finger.center().x
    rect("GatPoly", gate_x - 0.3, y - 1.0, gate_x + 0.3, finger.bottom)
    square("Cont", gate_x, y - 0.8, 0.16)
    gate = kdb.DBox(gate_x - 0.25, y - 1.1, gate_x + 0.25, y - 0.6)
    rect("Metal1", gate.left, gate.bottom, gate.right, gate.top)
    return left, right, gate


def down(box, level):
    """Metal1 from a strip or gate pad down to a via on a Metal2 bus."""
    x = box.center().x
    rect("Metal1", min(x - PAD / 2, box.left), level, max(x + PAD / 2, box.right), box.bottom)
    via1(x, level)


def resistor(length, x, y):
    """Horizontal rppd from x, 1 um high from y; returns its left and right heads."""
    shapes = place("rppd", {"w": "1u", "l": f"{length}u", "b": "0"}, x + length, y, 1)
    return shapes("Metal1")


def tap(kind, x, y, length):
    """Horizontal ntap1 or ptap1, 1 um high."""
    place(kind, {"w": "1u", "l": f"{length}u"}, x + length, y, 1)


# substrate ties along the bottom edge

tap("ptap1", 1.0, 0.0, SEGMENT_X + SEGMENT - 1.0)
via1(5.0, 0.5)
stub("vss", 5.0, 0.5)

# cascode resistor, eight equal segments linked at alternate ends

segments = [resistor(SEGMENT, SEGMENT_X, 3.0 + index * SEGMENT_PITCH) for index in range(SEGMENTS)]
for lower in range(SEGMENTS - 1):
    side = 1 - lower % 2
    head_lower, head_upper = segments[lower][side], segments[lower + 1][side]
    rect("Metal1", head_lower.left, head_lower.bottom, head_lower.right, head_upper.top)
vbpc_head = segments[0][0]
vbp_head = segments[-1][0]

# pin resistor, iref_sw on the left head and vbpc on the right

switch_head, pin_head = resistor(8, 2.0, 3.0)
via1(switch_head.center().x, switch_head.center().y)

# reference pair, xmref on the left and its cascode beside it in one vdd well

device_y = 7.0
ref_source, ref_drain, ref_gate = pmos("2u", 10.0, device_y)
cas_source, cas_drain, cas_gate = pmos("1u", 14.0, device_y)
rect("NWell", 9.38, 5.2, 16.3, 17.74)
# the pcells' own oxide pieces end 0.08 um apart, so one rectangle covers both
rect("ThickGateOx", 9.38, 5.5, 16.3, device_y + 8.62)

# ref_s between the pair, above the gates
rect("Metal1", ref_drain.left, ref_drain.top, ref_drain.right, 15.8)
rect("Metal1", cas_source.left, cas_source.top, cas_source.right, 15.8)
rect("Metal1", ref_drain.left, 15.4, cas_source.right, 15.8)

# vdd: xmref's source up into the well tie
tap("ntap1", 9.9, 16.5, 3.0)
rect("Metal1", ref_source.left, ref_source.top, ref_source.right, 16.7)
via1(11.5, 17.0)
stub("vdd", 11.5, 17.0)

# vbp: xmref's gate, xmrefc's drain and the resistor's top segment
vbp_x = cas_drain.center().x
vbp_y = vbp_head.center().y
via1(ref_gate.center().x, ref_gate.center().y)
via1(vbp_x, device_y + 0.3)
rect("Metal2", ref_gate.center().x, ref_gate.center().y - PAD / 2, vbp_x + PAD / 2,
     ref_gate.center().y + PAD / 2)
rect("Metal2", vbp_x - PAD / 2, ref_gate.center().y, vbp_x + PAD / 2, vbp_y + PAD / 2)
rect("Metal2", vbp_x, vbp_y - PAD / 2, vbp_head.center().x, vbp_y + PAD / 2)
via1(vbp_head.center().x, vbp_y)
stub("vbp", vbp_x, vbp_y)

# vbpc: the pin resistor, the resistor's bottom segment and xmrefc's gate, on Metal1
vbpc_y = vbpc_head.center().y
rect("Metal1", pin_head.left, vbpc_y - 0.2, vbpc_head.right, vbpc_y + 0.2)
rect("Metal1", cas_gate.center().x - 0.2, vbpc_y - 0.2, cas_gate.center().x + 0.2, cas_gate.top)
via1(17.8, vbpc_y)
stub("vbpc", 17.8, vbpc_y)

# power-down devices in a band under the substrate tie, pmos on the left in one vdd well

pmos_y = -3.0
nmos_y = -5.0
pd_bus = -6.8
pd_b_bus = -7.6
well_tap_y = -9.3

iref_drain, iref_sw_source, iref_gate = switch("pmosHV", "2u", "1u", 1.59, pmos_y)
inv_source, inv_drain, inv_gate = switch("pmosHV", "1u", "1u", 4.2, pmos_y)
vbp_source, vbp_drain, vbp_gate = switch("pmosHV", "1u", "1u", vbp_x - 1.53, pmos_y)
vbpc_drain, vbpc_source, vbpc_gate = switch("pmosHV", "1u", "1u", 17.65, pmos_y)
tap("ntap1", 1.5, well_tap_y, 18.0)
rect("NWell", 0.97, well_tap_y - 0.24, 19.95, -0.38)

nmos_x = 20.6
ninv_source, ninv_drain, ninv_gate = switch("nmosHV", "1u", "1u", nmos_x, nmos_y)
cap_left, cap_right, cap_gate = switch("nmosHV", "4u", "4u", nmos_x + 2.6, nmos_y)
keep_drain, keep_source, keep_gate = switch("nmosHV", "1u", "20u", nmos_x + 7.9, nmos_y,
                                            gate_x=nmos_x + 9.4)
rect("ThickGateOx", 0.97, nmos_y - 0.52, keep_source.right + 0.34, -0.38)

# nmos sources up to the substrate tie, pmos sources down to the well tie
for strip in (ninv_source, cap_left, cap_right, keep_source):
    rect("Metal1", strip.left, strip.top, strip.right, 0.5)
for strip in (inv_source, vbp_source, vbpc_source):
    rect("Metal1", strip.left, well_tap_y + 0.5, strip.right, strip.bottom)

# pd and pd_b on two Metal2 buses under the devices
for box in (iref_gate, inv_gate, ninv_gate, cap_gate, keep_drain):
    down(box, pd_bus)
for box in (inv_drain, vbp_gate, vbpc_gate, ninv_drain, keep_gate):
    down(box, pd_b_bus)
rect("Metal2", iref_gate.center().x, pd_bus - PAD / 2, keep_drain.center().x, pd_bus + PAD / 2)
rect("Metal2", inv_drain.center().x, pd_b_bus - PAD / 2, keep_gate.center().x, pd_b_bus + PAD / 2)
stub("pd", 7.5, pd_bus)

# switch and pull-up drains up past the substrate tie
for strip in (iref_drain, iref_sw_source, vbp_drain, vbpc_drain):
    rect("Metal1", strip.left, strip.top, strip.right, strip.top + 0.3)
    if strip is not iref_drain:
        via1(strip.center().x, strip.top + 0.3)

# the switch sits 20 nm right of the iref stub, so that its well stays inside the tie's left edge
iref_x = switch_head.center().x
via1(iref_x, iref_drain.top + 0.3)
stub("iref", iref_x, iref_drain.top + 0.3)

switch_x = iref_sw_source.center().x
head_y = switch_head.center().y
rect("Metal2", switch_x - PAD / 2, iref_sw_source.top + 0.3, switch_x + PAD / 2, head_y)
rect("Metal2", iref_x, head_y - PAD / 2, switch_x + PAD / 2, head_y + PAD / 2)
rect("Metal2", vbp_x - PAD / 2, vbp_drain.top + 0.3, vbp_x + PAD / 2, ref_gate.center().y)
rect("Metal2", 17.8 - PAD / 2, vbpc_drain.top + 0.3, 17.8 + PAD / 2, vbpc_y)

# vdd from the well tie up to the reference pair's tie on Metal3
via1(11.5, well_tap_y + 0.5)
square("Via2", 11.5, well_tap_y + 0.5, CUT)
rect("Metal3", 11.5 - PAD / 2, well_tap_y + 0.5 - PAD / 2, 11.5 + PAD / 2, 17.0)

drawing.write(OUTPUT)
