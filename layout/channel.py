import os
import sys

import klayout.db as kdb

# klayout -r does not put the script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

OUTPUT = "build/gds/channel.gds"

drawing = Drawing("channel")
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect = drawing.rect

PORT_TEXT = {"Metal3.text": "Metal3", "Metal4.text": "Metal4"}

PAD = 0.39
CUT = 0.19
STRAP = 1.0
PITCH = 0.8


def hline(name, x1, x2, y, width=PAD):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=PAD):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high):
    """Cuts with their pads from Metal low up to Metal high."""
    for level in range(low, high + 1):
        rect(f"Metal{level}", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(low, high):
        rect(f"Via{level}", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def label(net, x, y):
    top.shapes(layer["Metal4.text"]).insert(kdb.Text(net, kdb.Trans(um(x), um(y))))


# leaves

def leaf(name):
    source = kdb.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def ports(cell, trans):
    """{net: box} of each labelled port shape, in tile coordinates."""
    found = {}
    for text_name, metal in PORT_TEXT.items():
        for text in cell.shapes(layer[text_name]).each(kdb.Shapes.STexts):
            point = text.text_pos
            shapes = cell.shapes(layer[metal]).each_touching(kdb.Box(point, point))
            box = max((shape.bbox() for shape in shapes), key=lambda box: box.area())
            found[text.text_string] = box.transformed(trans).to_dtype(layout.dbu)
    return found


def place(cell, trans):
    top.insert(kdb.CellInstArray(cell.cell_index(), trans))
    found = ports(cell, trans)
    # the tile's own labels name its nets, so the leaves' labels go
    for text_name in PORT_TEXT:
        cell.shapes(layer[text_name]).clear()
    return found


def at(cell, x, y, turn=kdb.Trans.R0):
    """The transformation that turns cell by turn and puts its bounding box's lower left
    corner at x, y."""
    box = cell.bbox().transformed(turn)
    return kdb.Trans(kdb.Vector(um(x) - box.left, um(y) - box.bottom)) * turn


def box_at(cell, trans):
    return cell.bbox().transformed(trans).to_dtype(layout.dbu)


dda, bias, feedback, servo = (leaf(name) for name in ("dda", "bias", "feedback", "servo"))

# floor plan
# The dda is turned over, so that its spines face the servo across a narrow channel and nn
# crosses it straight. The bias sits over the dda and the divider across the top. Supplies,
# the reference and vcm come in from the bottom edge, where every port is.

LEFT = 5.0
CHANNEL = 8.0
BOTTOM = 8.0
GAP_LEVELS = 6
VSS_RAIL = 5.0
VCM_RAIL = 3.0

servo_x = LEFT + dda.dbbox().width() + CHANNEL
servo_pins = place(servo, at(servo, servo_x, BOTTOM))
nn_level = servo_pins["nn"].center().y

# the dda's nn spine centred on the servo's nn stub
dda_local = ports(dda, kdb.Trans())
dda_y = nn_level - dda_local["nn"].center().y + dda.dbbox().bottom
dda_trans = at(dda, LEFT, dda_y, kdb.Trans.M90)
dda_pins = place(dda, dda_trans)
dda_box = box_at(dda, dda_trans)
channel_left = dda_box.right

# the bias's ports end left of the via stacks that take the dda's spines down from the gap
gap_levels = [dda_box.top + 0.8 + index * PITCH for index in range(GAP_LEVELS)]
bias_trans = at(bias, dda_pins["vbpc"].left - 1.5 - bias.dbbox().width(), gap_levels[-1] + 0.8,
                kdb.Trans.R180)
bias_pins = place(bias, bias_trans)
bias_box = box_at(bias, bias_trans)

feedback_y = max(servo_pins["vss"].bottom + servo.dbbox().height(), bias_box.top) + 4.0
feedback_local = ports(feedback, kdb.Trans())
feedback_x = dda_pins["out"].center().x - feedback_local["out"].center().x
feedback_pins = place(feedback, at(feedback, feedback_x, feedback_y))

right_edge = max(servo_x + servo.dbbox().width(), feedback_x + feedback.dbbox().width()) + 2.5

# every servo port but nn and vss must lie between the dda's np spine and the bias, where the
# dda's spines reach across the channel without crossing nn, sh, pp, pn or np
for net in ("vdd", "vbp", "vbpc", "out"):
    level = servo_pins[net].center().y
    assert dda_pins["np"].top + 1.0 < level < gap_levels[0] - 1.0, (net, level)


def spine_x(net):
    return dda_pins[net].center().x


# nn across the channel, between tracks on vcm and over a vcm plate
hline("Metal3", spine_x("nn") - PAD / 2, servo_x, nn_level)
via(spine_x("nn"), nn_level, 3, 4)
rect("Metal2", channel_left - 0.5, nn_level - 2.4, servo_x, nn_level + 2.4)
for side in (-1, 1):
    level = nn_level + side * 2 * PITCH
    hline("Metal3", spine_x("sh") - PAD / 2, servo_x, level)
    via(spine_x("sh"), level, 3, 4)
    for x in (channel_left + 1.5, servo_x - 1.0):
        via(x, level, 2, 3)

# vcm from the channel down to the bottom edge, and along it to the divider's end
vcm_x = channel_left + 4.0
vline("Metal4", vcm_x, 0.0, nn_level - 2 * PITCH, STRAP)
via(vcm_x, nn_level - 2 * PITCH, 3, 4)
via(vcm_x, VCM_RAIL, 2, 4)
hline("Metal2", vcm_x, right_edge, VCM_RAIL, STRAP)
vcm_strap = right_edge - 1.0
via(vcm_strap, VCM_RAIL, 2, 4)
divider_vcm = feedback_pins["vcm"]
vline("Metal4", vcm_strap, VCM_RAIL, feedback_y - 1.5, STRAP)
via(vcm_strap, feedback_y - 1.5, 3, 4)
hline("Metal3", divider_vcm.center().x, vcm_strap, feedback_y - 1.5)
vline("Metal3", divider_vcm.center().x, feedback_y - 1.5, divider_vcm.top, divider_vcm.width())
label("vcm", vcm_x, 0.5)

# servo's supplies, bias lines and out straight across from the dda's spines, which run up
# to the gap under the bias. A hop next to one of the dda's own tracks of the same net is moved
# onto it, because the notch between them would be under the Metal3 space.
def track_levels(net):
    spine = dda_local[net]
    touching = dda.shapes(layer["Metal3"]).each_touching(kdb.Box(
        um(spine.left), um(spine.bottom), um(spine.right), um(spine.top)))
    return [shape.bbox().transformed(dda_trans).to_dtype(layout.dbu).center().y for shape in touching]


for net in ("vdd", "vbp", "vbpc", "out"):
    pin = servo_pins[net]
    level = pin.center().y
    near = [track for track in track_levels(net) if abs(track - level) < PITCH]
    if near:
        level = min(max(near[0], pin.bottom + PAD / 2), pin.top - PAD / 2)
        assert abs(level - near[0]) < PAD, (net, level, near[0])
    hline("Metal3", spine_x(net) - PAD / 2, servo_x, level)
    if not near:
        via(spine_x(net), level, 3, 4)

gap = {"iref": gap_levels[0], "vss": gap_levels[1], "vdd": gap_levels[2], "vbp": gap_levels[3],
       "vbpc": gap_levels[4], "pd": gap_levels[5]}
for net in ("vdd", "vbp", "vbpc"):
    spine = dda_pins[net]
    vline("Metal4", spine_x(net), spine.bottom, gap[net] + PAD / 2)
    via(spine_x(net), gap[net], 2, 4)

# bias ports down to the gap, on Metal2 along it
straps = {"vss": 0.5, "iref": 2.0, "vdd": 3.5, "pd": 5.0}
for net, level in gap.items():
    pin = bias_pins[net]
    vline("Metal3", pin.center().x, level - PAD / 2, pin.top, pin.width())
    via(pin.center().x, level, 2, 3)
    ends = [pin.center().x]
    if net in straps:
        ends.append(straps[net])
    if net in ("vdd", "vbp", "vbpc"):
        ends.append(spine_x(net))
    hline("Metal2", min(ends) - PAD / 2, max(ends) + PAD / 2, level)

# left-edge straps for vss, iref, vdd and pd down to their ports
for net, x in straps.items():
    upper = feedback_y - 1.5 if net == "vss" else gap[net]
    vline("Metal4", x, 0.0, upper + PAD / 2, STRAP)
    via(x, gap[net], 2, 4)
    label(net, x, 0.5)

# the divider's substrate tie on vss
divider_vss = feedback_pins["vss"]
via(straps["vss"], feedback_y - 1.5, 3, 4)
hline("Metal3", straps["vss"], divider_vss.center().x, feedback_y - 1.5)
vline("Metal3", divider_vss.center().x, feedback_y - 1.5, divider_vss.top, divider_vss.width())

# vss rail under the dda, to the dda's vss spine and the servo's tie
servo_vss = servo_pins["vss"]
servo_vss_x = channel_left + 2.0
hline("Metal2", straps["vss"], servo_vss_x, VSS_RAIL, STRAP)
via(straps["vss"], VSS_RAIL, 2, 4)
vline("Metal4", spine_x("vss"), VSS_RAIL, dda_pins["vss"].top)
via(spine_x("vss"), VSS_RAIL, 2, 4)
hline("Metal3", servo_vss_x, servo_x, servo_vss.center().y, servo_vss.height())
vline("Metal4", servo_vss_x, VSS_RAIL, servo_vss.center().y)
via(servo_vss_x, VSS_RAIL, 2, 4)
via(servo_vss_x, servo_vss.center().y, 3, 4)

# pd along the bottom edge from its strap to the dda's pd pad and the servo's pd port, and fast
# straight down from the servo, both clear of nn's crossing higher up
PD_RAIL = 1.5
servo_pd, servo_fast, dda_pd = servo_pins["pd"], servo_pins["fast"], dda_pins["pd"]
hline("Metal3", straps["pd"], servo_pd.center().x, PD_RAIL)
via(straps["pd"], PD_RAIL, 3, 4)
vline("Metal4", dda_pd.center().x, PD_RAIL - PAD / 2, dda_pd.top)
via(dda_pd.center().x, PD_RAIL, 3, 4)
vline("Metal3", servo_pd.center().x, PD_RAIL - PAD / 2, servo_pd.bottom + 0.5, servo_pd.width())
fast_x = servo_fast.center().x
vline("Metal4", fast_x, 0.0, servo_fast.bottom - 1.0)
via(fast_x, servo_fast.bottom - 1.2, 3, 4)
vline("Metal3", fast_x, servo_fast.bottom - 1.4, servo_fast.bottom + 0.3, servo_fast.width())
label("fast", fast_x, 0.5)

# inputs and out down to the bottom edge
for net, port in (("pp", "inp"), ("pn", "inn"), ("out", "out")):
    vline("Metal4", spine_x(net), 0.0, dda_pins[net].bottom + PAD)
    label(port, spine_x(net), 0.5)

# out and tap up to the divider
out_pin, tap_pin = feedback_pins["out"], feedback_pins["tap"]
vline("Metal4", spine_x("out"), dda_pins["out"].top - PAD, out_pin.bottom + 0.5)
via(spine_x("out"), out_pin.bottom + 0.3, 3, 4)
tap_level = feedback_y - 1.5
vline("Metal4", spine_x("np"), dda_pins["np"].top - PAD, tap_level + PAD / 2)
via(spine_x("np"), tap_level, 3, 4)
hline("Metal3", spine_x("np"), tap_pin.center().x, tap_level)
vline("Metal3", tap_pin.center().x, tap_level - PAD / 2, tap_pin.top, tap_pin.width())

drawing.write(OUTPUT)
