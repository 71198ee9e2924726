import os
import sys

import klayout.db as kdb

# klayout -r does not put the script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, um  # noqa: E402

OUTPUT = "build/gds/dda.gds"

drawing = Drawing("dda")
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect, square, place = drawing.rect, drawing.square, drawing.place

PITCH = 0.8
PAD = 0.39
CUT = 0.19
GAP = 1.0

PORTS = ["vdd", "vss", "vbp", "vbpc", "pp", "pn", "np", "nn", "out", "sh", "pd"]

# nn takes the outer spine, beside sh. In the channel it is a servo node of about 47 pF, and a few
# fF from out or np close a positive loop through the dda that flips the loop gain's sign at low frequency.
SPINES = ["nn", "sh", "vss", "pp", "pn", "vdd", "vbp", "vbpc", "np", "out", "o1", "o1x", "spa", "sna", "spb",
          "snb", "tail_a", "tail_b", "pd"]
SPINE_X = {net: 0.6 + index * PITCH for index, net in enumerate(SPINES)}
LEFT = SPINE_X[SPINES[-1]] + 2.0


# tracks

tracks = {}


def track(name, net, y):
    tracks[name] = {"net": net, "y": y, "pins": []}


def pin(name, x, y=None):
    """Via stack up to a Metal3 track, on Metal1 that covers the track, or on a
    Metal2 stub from a Metal1 point elsewhere."""
    level = tracks[name]["y"]
    if y is None:
        y = level
    square("Via1", x, y, CUT)
    square("Metal1", x, y, PAD)
    square("Metal2", x, y, PAD)
    if abs(y - level) > 1e-6:
        rect("Metal2", x - PAD / 2, y, x + PAD / 2, level)
        square("Metal2", x, level, PAD)
    square("Via2", x, level, CUT)
    square("Metal3", x, level, PAD)
    tracks[name]["pins"].append(x)


def plate_pin(name, x):
    """Via stack from Metal5 down to a Metal3 track."""
    level = tracks[name]["y"]
    for cut in ("Via4", "Via3"):
        square(cut, x, level, CUT)
    for metal in ("Metal5", "Metal4", "Metal3"):
        square(metal, x, level, PAD)
    tracks[name]["pins"].append(x)


# devices

def mos(kind, w, l, ng, x, y, gate, source, drain, plate_bottom):
    """PCell transistor, its fingers tied by a poly bar under the active and a
    Metal1 plate down to plate_bottom, with a neck on to its own gate track."""
    shapes = place(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
    strips = [box for box in shapes("Metal1") if box.height() > 1.0]
    fingers = [box for box in shapes("GatPoly") if box.height() > 1.0]
    assert len(strips) == ng + 1 and len(fingers) == ng

    left, right = fingers[0].left, fingers[-1].right
    for finger in fingers:
        rect("GatPoly", finger.left, finger.bottom, finger.right, y - 0.6)
        centre = finger.center().x
        count = max(1, int((finger.width() - 0.3) / 0.4))
        for index in range(count):
            square("Cont", centre + (index - (count - 1) / 2) * 0.4, y - 0.8, 0.16)
    rect("GatPoly", left, y - 1.0, right, y - 0.6)
    rect("Metal1", left, y - 0.6, right, plate_bottom)
    neck = fingers[0].center().x
    rect("Metal1", neck - PAD / 2, plate_bottom, neck + PAD / 2, tracks[gate]["y"])
    pin(gate, neck)

    for index, strip in enumerate(strips):
        pin(drain if index % 2 else source, strip.center().x)
    top_edge = max(finger.top for finger in fingers) - 0.18
    rect("ThickGateOx", strips[0].left - 0.69, y - 0.62, strips[-1].right + 0.69, top_edge + 0.62)
    return strips[-1].right + 0.07 + GAP


def resistor(length, x, y, left_track, right_track):
    """Horizontal rppd from x, 1 um high from y; returns its two heads."""
    shapes = place("rppd", {"w": "1u", "l": f"{length}u", "b": "0"}, x + length, y, 1)
    heads = shapes("Metal1")
    for head, name in zip(heads, (left_track, right_track)):
        if name:
            pin(name, head.center().x, head.center().y)
    return heads


def tap(kind, x, y, length):
    """Horizontal ntap1 or ptap1, 1 um high."""
    place(kind, {"w": "1u", "l": f"{length}u"}, x + length, y, 1)


def well(x1, y1, x2, y2):
    rect("NWell", x1, y1, x2, y2)


# nmos load, driver, rz and cc

track("vss_low", "vss", 0.5)
track("load_gate", "o1x", 1.7)
track("driver_gate", "o1", 2.5)
base = 4.2
for index, (name, net) in enumerate([("o1x_n", "o1x"), ("ldx", "ldx"), ("vss_n", "vss"),
                                     ("o1_n", "o1"), ("ldo", "ldo"), ("out_n", "out")]):
    track(name, net, base + 0.6 + index * PITCH)
track("cz", "cz", 16.6)
track("vss_high", "vss", 19.8)

x = LEFT
start = x
for gate, source, drain in [("load_gate", "vss_n", "ldx"), ("load_gate", "ldx", "o1x_n"),
                            ("load_gate", "ldo", "o1_n"), ("load_gate", "vss_n", "ldo")]:
    x = mos("nmosHV", "8u", "10u", 1, x, base, gate, source, drain, 1.4)
driver_x = x
x = mos("nmosHV", "28u", "1u", 2, x, base, "driver_gate", "vss_n", "out_n", 1.4)
tap("ptap1", start - 1.0, 0.0, x - start + 1.0)
tap("ptap1", start - 1.0, 19.3, x - start + 1.0)
pin("vss_low", start)
pin("vss_high", start)

# power-down switch on o1, over the output-side load next to the driver
track("pd", "pd", 14.0)
off_y = 15.6
shapes = place("nmosHV", {"w": "1u", "l": "1u", "ng": "1"}, driver_x - 3.7, off_y)
off_source, off_drain = [box for box in shapes("Metal1") if box.height() > 0.5]
off_gate = [box for box in shapes("GatPoly") if box.height() > 0.5][0].center().x
rect("GatPoly", off_gate - 0.3, off_y - 1.0, off_gate + 0.3, off_y)
square("Cont", off_gate, off_y - 0.8, 0.16)
rect("Metal1", off_gate - 0.25, tracks["pd"]["y"], off_gate + 0.25, off_y - 0.6)
pin("pd", off_gate)
rect("Metal1", off_source.left, off_source.top, off_source.right, 19.8)
rect("Metal1", off_drain.left, off_drain.top, off_drain.right, off_y + 1.5)
pin("o1_n", off_drain.center().x, off_y + 1.5)

# rz as three equal segments in series, linked at alternate ends
rz_length = 66.67
rz_x = x + 3.0
segments = []
for index, y in enumerate((12.0, 9.0, 6.0)):
    segments.append(resistor(rz_length, rz_x, y, "o1_n" if index == 0 else None,
                             "cz" if index == 2 else None))
for upper, lower, side in ((0, 1, 1), (1, 2, 0)):
    head_upper, head_lower = segments[upper][side], segments[lower][side]
    rect("Metal1", head_lower.left, head_lower.bottom, head_lower.right, head_upper.top)

# cc, bottom plate on out, top plate on cz
cc_x = rz_x + rz_length + 8.0
place("cmim", {"w": "28u", "l": "28u"}, cc_x, 0.0)
out_level = tracks["out_n"]["y"]
rect("Metal5", cc_x - 2.6, out_level - 0.5, cc_x - 0.6, out_level + 0.5)
plate_pin("out_n", cc_x - 2.0)
cz_level = tracks["cz"]["y"]
rect("TopMetal1", cc_x - 5.0, cz_level - 1.0, cc_x + 2.0, cz_level + 1.0)
square("TopVia1", cc_x - 4.0, cz_level, 0.42)
square("Metal5", cc_x - 4.0, cz_level, 1.0)
plate_pin("cz", cc_x - 4.0)


# input pairs, a cross-coupled two-by-two array of wells

PAIR = {
    "a": {"tail": "tail_a", "units": [("pp", "spa", "o1"), ("pn", "sna", "o1x")]},
    "b": {"tail": "tail_b", "units": [("nn", "snb", "o1"), ("np", "spb", "o1x")]},
}


def pair_row(bottom, suffix, order, gates):
    shields = []
    for index, net in enumerate(gates):
        name = net + suffix
        if net == "shield":
            name = f"shield{index}{suffix}"
            shields.append(name)
        track(name, "sh" if net == "shield" else net, bottom + 0.5 + index * PITCH)
    y = bottom + 2.2 + (len(gates) - 1) * PITCH
    for index, net in enumerate(["o1", "o1x", "spa", "sna", "spb", "snb"]):
        track(net + suffix, net, y + 0.6 + index * PITCH)
    # the tail that crosses the other well runs on the outer track, away from its gates
    track(PAIR[order[0]]["tail"] + suffix, PAIR[order[0]]["tail"], y + 11.5)
    track(PAIR[order[1]]["tail"] + suffix, PAIR[order[1]]["tail"], y + 12.3)

    x = LEFT
    for side in order:
        pair = PAIR[side]
        start = x
        a, b = pair["units"]
        for gate, source, drain in (a, b, b, a):
            x = mos("pmosHV", "40u", "4u", 4, x, y, gate + suffix, source + suffix, drain + suffix,
                    y - 1.1)
        end = x - GAP
        tap("ntap1", start, y + 11.0, end - start)
        rect("Metal1", start, y + 11.0, end, y + 12.7)
        pin(pair["tail"] + suffix, start + 0.5)
        # the feedback pair's well reaches down under its gate tracks, so nn's field poly and necks
        # see tail_b rather than the substrate
        well(start - 0.62, bottom if side == "b" else y - 0.62, end + 0.62, y + 12.24)
        if side == "b" and order[0] == "b":
            # spa and sna cross this well to reach the right one, so a Metal2 plate on tail_b
            # screens nn's gates from them
            rect("Metal2", start - 0.8, y + 1.85, end, y + 3.35)
            rect("Metal2", start - 0.8, y + 1.85, start - 0.4, y + 12.0)
            rect("Metal1", start - 0.8, y + 11.0, start, y + 12.7)
            square("Via1", start - 0.6, y + 11.8, CUT)
        x = end + 0.62 + 2.5 + 0.62
    for name in shields:
        tracks[name]["pins"].append(end)
    return y + 12.7


# gate tracks from the bottom up. sh shields, on vcm in the channel, keep pp and pn off nn, because a
# femtofarad from either input carries the common mode into the servo's capacitor, and a rail there
# would refer that rail to the input.
row_top = pair_row(30.0, "_1", "ab", ["nn", "shield", "pp", "pn", "shield", "np"])
row_top = pair_row(row_top + 2.1, "_2", "ba", ["shield", "nn", "shield", "pp", "pn", "shield", "np"])

# tails, cascodes and the second-stage load in one vdd well

bottom = row_top + 2.0
track("vbp", "vbp", bottom + 0.5)
track("vbpc", "vbpc", bottom + 1.3)
y = bottom + 3.0
for index, net in enumerate(["vdd", "tca", "tail_a", "tcb", "tail_b", "lc", "out"]):
    track(net + "_p", net, y + 0.6 + index * PITCH)
for index, net in enumerate(["spa", "sna", "spb", "snb"]):
    track(net + "_p", net, y + 6.2 + index * PITCH)
track("vdd_tap", "vdd", y + 9.5)
x = LEFT
start = x
for w, l, ng, gate, source, drain in [
        ("32u", "2u", 4, "vbp", "vdd_p", "tca_p"), ("32u", "1u", 4, "vbpc", "tca_p", "tail_a_p"),
        ("32u", "2u", 4, "vbp", "vdd_p", "tcb_p"), ("32u", "1u", 4, "vbpc", "tcb_p", "tail_b_p"),
        ("80u", "2u", 10, "vbp", "vdd_p", "lc_p"), ("80u", "1u", 10, "vbpc", "lc_p", "out_p")]:
    x = mos("pmosHV", w, l, ng, x, y, gate, source, drain, bottom + 0.2)
end = x - GAP
tap("ntap1", start, y + 9.0, end - start)
pin("vdd_tap", start + 0.5)
well(start - 0.62, y - 0.62, end + 0.62, y + 10.24)

# degeneration legs, all four together beside the tails
legs_x = end + 0.62 + 3.0
for index, (tail, source) in enumerate([("tail_a", "spa"), ("tail_a", "sna"), ("tail_b", "spb"),
                                         ("tail_b", "snb")]):
    resistor(39, legs_x + index * 2.0, y + 0.8 + index * 2.2, tail + "_p", source + "_p")


# tracks to spines, port labels

reach = {}
for name, entry in tracks.items():
    net, level, pins = entry["net"], entry["y"], entry["pins"]
    if not pins:
        continue
    if net in SPINE_X:
        spine = SPINE_X[net]
        rect("Metal3", spine - PAD / 2, level - PAD / 2, max(pins) + PAD / 2, level + PAD / 2)
        square("Via3", spine, level, CUT)
        square("Metal4", spine, level, PAD)
        low, high = reach.get(net, (level, level))
        reach[net] = (min(low, level), max(high, level))
    else:
        rect("Metal3", min(pins) - PAD / 2, level - PAD / 2, max(pins) + PAD / 2, level + PAD / 2)

# sh strips on Metal2 under nn's spine and tracks keep the substrate, and so vss, off nn
low, high = reach["nn"]
rect("Metal2", SPINE_X["nn"] - 1.0, low - 1.4, SPINE_X["sh"] + PAD / 2, high + 1.4)
for name, entry in tracks.items():
    if entry["net"] != "nn" or not entry["pins"]:
        continue
    level = entry["y"]
    holes = [x for pin_x in sorted(entry["pins"]) for x in (pin_x - 0.6, pin_x + 0.6)]
    edges = [SPINE_X["nn"] - 1.0] + holes + [max(entry["pins"]) + 1.5]
    # each piece between nn's pins reaches up to the shield track above nn
    for left, right in zip(edges[::2], edges[1::2]):
        rect("Metal2", left, level - 0.6, right, level + 1.1)
        square("Via2", (left + right) / 2, level + PITCH, CUT)

for net, (low, high) in reach.items():
    spine = SPINE_X[net]
    rect("Metal4", spine - PAD / 2, low - PAD / 2, spine + PAD / 2, high + PAD / 2)
    if net in PORTS:
        top.shapes(layer["Metal4.text"]).insert(kdb.Text(net, kdb.Trans(um(spine), um(high))))

drawing.write(OUTPUT)
