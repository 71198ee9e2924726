import os
import sys

import klayout.db as kdb

# klayout -r does not put the script's own folder on the module path
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, microns, read_devices, um  # noqa: E402

NETLIST = "netlist/servo.spice"
OUTPUT = "build/gds/servo.gds"

drawing = Drawing("servo")
layout, top, layer = drawing.layout, drawing.top, drawing.layer
rect, square, place = drawing.rect, drawing.square, drawing.place

PITCH = 0.8
PAD = 0.39
CUT = 0.19
GAP = 1.0
STUB = 1.0


# device sizes from the schematic

devices = read_devices(NETLIST, "servo")


# tracks

tracks = {}


def track(name, net, y, width=PAD):
    metal = "Metal2" if net in SHIELD else "Metal3"
    tracks[name] = {"net": net, "y": y, "width": width, "pins": [], "metal": metal}


def pin(name, x, y):
    """Via stack from a Metal1 point up to a Metal3 track, with a Metal2 stub
    between the two levels."""
    level = tracks[name]["y"]
    square("Via1", x, y, CUT)
    square("Metal1", x, y, PAD)
    square("Metal2", x, y, PAD)
    if abs(y - level) > 1e-6:
        rect("Metal2", x - PAD / 2, y, x + PAD / 2, level)
        square("Metal2", x, level, PAD)
    if tracks[name]["metal"] == "Metal3":
        square("Via2", x, level, CUT)
        square("Metal3", x, level, PAD)
    tracks[name]["pins"].append(x)


# devices

def mos(device, fingers, x, y, row, flip=False):
    """One piece of a schematic device: a PCell of some of its fingers, tied by a
    poly bar and a Metal1 plate on the side of the row's tracks."""
    entry = devices[device]
    drain, gate, source, _ = entry["nodes"]
    width = microns(entry["w"]) / int(entry["ng"]) * fingers
    kind = "pmosHV" if "pmos" in entry["model"] else "nmosHV"
    shapes = place(kind, {"w": f"{width:g}u", "l": entry["l"], "ng": str(fingers)}, x, y)
    strips = [box for box in shapes("Metal1") if box.height() > 0.5]
    poly = [box for box in shapes("GatPoly") if box.height() > 0.5]
    assert len(strips) == fingers + 1 and len(poly) == fingers
    finger_width = width / fingers

    side = 1 if flip else -1
    edge = y + finger_width if flip else y
    near, bar, far = edge + side * 0.6, edge + side * 0.8, edge + side * 1.0
    left, right = poly[0].left, poly[-1].right
    for finger in poly:
        rect("GatPoly", finger.left, finger.top if flip else finger.bottom, finger.right, near)
        centre = finger.center().x
        count = max(1, int((finger.width() - 0.3) / 0.4))
        for index in range(count):
            square("Cont", centre + (index - (count - 1) / 2) * 0.4, bar, 0.16)
    rect("GatPoly", left, near, right, far)
    rect("Metal1", left, near, right, edge + side * 1.1)
    pin(row[gate], poly[0].center().x, bar - side * 0.05)

    nets = []
    for index, strip in enumerate(strips):
        net = drain if index % 2 else source
        nets.append(net)
        if net in row:
            pin(row[net], strip.center().x, strip.center().y)
    top_edge = max(finger.top for finger in poly) - 0.18
    rect("ThickGateOx", strips[0].left - 0.69, y - 0.62, strips[-1].right + 0.69, top_edge + 0.62)
    return strips, nets


def tap(kind, x, y, length):
    """Horizontal ntap1 or ptap1, 1 um high."""
    place(kind, {"w": "1u", "l": f"{length}u"}, x + length, y, 1)


def well(x1, y1, x2, y2):
    rect("NWell", x1, y1, x2, y2)


def via_array(name, x1, y1, x2, y2, size, space):
    columns = int((x2 - x1 + space) / (size + space))
    rows = int((y2 - y1 + space) / (size + space))
    start_x = (x1 + x2 - (columns - 1) * (size + space)) / 2
    start_y = (y1 + y2 - (rows - 1) * (size + space)) / 2
    for column in range(columns):
        for row in range(rows):
            square(name, start_x + column * (size + space), start_y + row * (size + space), size)


def device_row(bottom, pieces, nets, suffix, flip=False):
    """A row of device pieces with one Metal3 track for each net in nets, nearest
    the devices first, all on the side of the gate bars; an empty name leaves a level
    free. Adjacent strips on a net with no track are bridged on Metal1. Returns the
    devices' level, the row's top and the pieces placed."""
    height = max(microns(devices[name]["w"]) / int(devices[name]["ng"]) for name, _ in pieces if name)
    extent = 1.6 + (len(nets) - 1) * PITCH
    if flip:
        y = bottom + 0.7
        levels = [y + height + 1.6 + index * PITCH for index in range(len(nets))]
        row_top = y + height + extent + 0.4
    else:
        y = bottom + 0.4 + extent
        levels = [y - 1.6 - index * PITCH for index in range(len(nets))]
        row_top = y + height + 0.7
    row = {}
    for level, group in zip(levels, nets):
        for net in filter(None, group.split("|")):
            row[net] = f"{net}{suffix}"
            track(row[net], net, level)
            tracks[row[net]]["devices"] = y
            tracks[row[net]]["bar"] = y + height + 1.1 if flip else y - 1.1

    x = X0
    placed = []
    previous = None
    for name, fingers in pieces:
        if name is None:
            x += fingers
            previous = None
            continue
        strips, strip_nets = mos(name, fingers, x, y, row, flip)
        if previous and previous[1] == strip_nets[0] and strip_nets[0] not in row:
            last = previous[0]
            rect("Metal1", last.left, last.bottom, strips[0].right, last.bottom + 0.6)
        previous = (strips[-1], strip_nets[-1])
        placed.append({"name": name, "strips": strips})
        x = strips[-1].right + 0.07 + GAP
    return y, row_top, placed


# floor plan: the c_s array sets the outline, devices sit under its metal4 plate

cs_w, cs_l = microns(devices["xcs_1"]["w"]), microns(devices["xcs_1"]["l"])
assert all((devices[f"xcs_{index}"]["w"], devices[f"xcs_{index}"]["l"]) == (devices["xcs_1"]["w"], devices["xcs_1"]["l"])
           for index in range(2, 7))
MIM_EDGE = 0.6
PLATE_GAP = 0.6
OVERHANG = 2.0
ARRAY_X = 5.0
ARRAY_Y = OVERHANG
PITCH_X = cs_w + 2 * MIM_EDGE + PLATE_GAP
PITCH_Y = cs_l + 2 * MIM_EDGE + PLATE_GAP
WIDTH = ARRAY_X + 3 * PITCH_X - PLATE_GAP + OVERHANG
ARRAY_TOP = ARRAY_Y + 2 * PITCH_Y - PLATE_GAP

# left spines on metal2: vss below the nn band, vdd, the pmos biases, tail and out above it
SPINE_X = {"vss": 1.0, "vdd": 1.0, "vbp": 1.8, "vbpc": 2.6, "tail": 3.3, "out": 4.0}
X0 = 6.0
# nets that cross the nn band do so on metal2 at the right edge, far from nn
CROSSING = ["fast", "pd", "dref", "dsense", "pref"]
COLUMN_X = {net: WIDTH - 10.0 + index * PITCH for index, net in enumerate(CROSSING)}
EDGE_ROOM = min(COLUMN_X.values()) - 1.0

# psense and nsink are diodes at about 1 nA that drive the 1:14 output devices. They run on
# metal2 under a metal3 roof on their own rail, and cross the band in a column between walls on
# that rail, because under the c_s plate they would follow vcm rather than their rail at 1 kHz.
SHIELD = {"psense": "vdd", "nsink": "vss"}
COAX_X = {"psense": WIDTH - 4.8, "nsink": WIDTH - 2.3}
WALL = 0.7
JUMP_X = min(COLUMN_X.values()) - 0.8


# rows from the bottom

ties = {"vss": [], "vdd": []}
tie_rows = []
rows = {}
cuts = []
drawn = {}


def tap_row(kind, net, bottom):
    # drawn once the floors are known, because a row stops short of a floor over it
    tie_rows.append((kind, bottom + 0.3))
    ties[net].append(bottom + 0.8)
    return bottom + 1.6


def cut_row(bottom):
    # the metal4 plate must be cut into strips under 30 um wide (Slt.c), and slits are
    # not allowed under a MIM, so each cut runs over a vcm track on metal3
    cuts.append(bottom + 1.0)
    return bottom + 2.0


def tie_cut_row(kind, net, bottom):
    # a tie under a cut, which has only metal3 and above
    tap_row(kind, net, bottom + 0.2)
    return cut_row(bottom)


def add_row(name, bottom, pieces, nets, flip=False):
    y, row_top, placed = device_row(bottom, pieces, nets, "_" + name, flip)
    below = list(rows.values())[-1] if rows else None
    if flip and below and not below["flip"] and below["top"] == bottom:
        # devices that face each other across two rows share their thick oxide (TGO.e)
        left = max(placed[0]["strips"][0].left, below["placed"][0]["strips"][0].left) - 0.69
        right = min(placed[-1]["strips"][-1].right, below["placed"][-1]["strips"][-1].right) + 0.69
        rect("ThickGateOx", left, below["y"], right, y + 1.0)
    rows[name] = {"y": y, "placed": placed, "bottom": bottom, "top": row_top, "flip": flip}
    for device, fingers in pieces:
        if device:
            drawn[device] = drawn.get(device, 0) + fingers
    return row_top


# nmos between substrate ties

y = tap_row("ptap1", "vss", 0.0)
y = add_row("n1", y, [("xmdref", 8), ("xmdsense", 8), ("xmdref", 1)], ["dref", "dsense", "vss"])
y = add_row("n2", y, [("xmdsense", 8), ("xmdref", 8), ("xmdsense", 1)], ["dref", "dsense", "vss"])
y = add_row("n3", y, [("xmdref", 8), ("xmdsense", 8)], ["dref", "dsense", "vss"])
y = tap_row("ptap1", "vss", y)
y = add_row("n4", y, [("xmdsense", 7)] + [(f"xmdivsense_{index}", 2) for index in range(1, 6)],
            ["dsense", "vss", "divsense_1|divsense_3", "divsense_2|divsense_4", "psense"])
y = cut_row(y)

# the 1:14 diodes six 30 um fingers to a row, in pairs of rows that share one band of tracks,
# between dref rows that keep them from the cuts. A diode beside a cut couples to vcm through
# the slit in the plate. The dref rows leave a level free under their vss track, so the
# diodes' roofs can take that track in.
y = add_row("n5", y, [("xmdref", 7), ("xmcopy", 12)], ["dref", "pref", "", "vss"], flip=True)
# the tie row under n4 stops short of psense's floor, so the far end of n5 gets a tie of its own
end_x = rows["n5"]["placed"][-1]["strips"][-1].right + 1.5
tap("ptap1", end_x, rows["n5"]["y"], 5.0)
pin("vss_n5", end_x + 0.5, rows["n5"]["y"] + 0.5)
y = add_row("n7", y, [("xmnsink", 6)], ["vss", "nsink"], flip=True)
y = add_row("n8", y, [("xmnsink", 6)], ["vss", "nsink"])
y = add_row("n9", y, [("xmnsink", 6)], ["vss", "nsink"], flip=True)
y = add_row("n10", y, [("xmnsink", 6)], ["vss", "nsink"])
y = tap_row("ptap1", "vss", y)
y = cut_row(y)
y = add_row("n6", y, [("xmcopy", 8), ("xmcopy", 11)], ["dref", "pref", "", "vss"], flip=True)

# the pd switches sit at the far end of the rows next to the band, clear of the diodes' roofs
PD_GAP = 5.0
y = add_row("n11", y, [("xmsink", 2), ("xmnsink", 4), (None, PD_GAP), ("xmnsinkoff", 1), ("xmpdinvn", 1)],
            ["pd_b", "pd", "vss", "nsink"])

# nn between vcm tracks, over a vcm strip on metal2
band = y + 0.8
track("vcm_low", "vcm", band, STUB)
track("nn", "nn", band + 1.6, STUB)
track("vcm_high", "vcm", band + 3.2, STUB)
y = cut_row(band + 3.9)

# pmos in one vdd well
pmos_bottom = y
y = add_row("p1", y, [("xmsource", 2), ("xmpsense", 4), (None, PD_GAP), ("xmpsenseoff", 1), ("xmpdinvp", 1)],
            ["pd_b", "pd", "vdd", "psense"], flip=True)
y = add_row("p2", y, [("xmpsense", 6)], ["vdd", "psense"])
y = add_row("p3", y, [("xmpsense", 6)], ["vdd", "psense"])
y = add_row("p4", y, [("xmpsense", 6)], ["vdd", "psense"])
y = tap_row("ntap1", "vdd", y)
y = add_row("p5", y, [("xmpsense", 6)], ["vdd", "psense"])

# the ports sit where the dda's spines end in the tile, in the order of the dda's tracks there,
# and the cut below them is kept clear of the psense diodes
PORTS_ABOVE_NN = 34.4
y = cut_row(band + 1.6 + PORTS_ABOVE_NN - 2.0)
assert cuts[-1] - 1.0 - rows["p5"]["top"] > 1.0
port_y = {}
for net in ("vdd", "out", "vbpc", "vbp"):
    port_y[net] = y + 0.8
    y += 1.6
y += 0.4

y = add_row("p6", y, [("xmpref", 8)] + [(f"xmdivref_{index}", 2) for index in range(1, 6)],
            ["pref", "vdd", "divref_1|divref_3", "divref_2|divref_4", "nsink"])
y = add_row("p7", y, [("xmpref", 12)], ["pref", "vdd"])
y = add_row("p8", y, [("xmpref", 12)], ["pref", "vdd"])
well(0.0, pmos_bottom, EDGE_ROOM + 0.5, y + 2.0)
y = tie_cut_row("ntap1", "vdd", y)

# the drains of xmsink and xmsource, the only devices on nn, face the band from either side
for row in ("n11", "p1"):
    drain = rows[row]["placed"][0]["strips"][1]
    pin("nn", drain.center().x, drain.center().y)
band_end = max(tracks["nn"]["pins"]) + 2.0


def taps(kind, first, last, level, net):
    """A tie over pieces first to last, with its pin on the row's track of net."""
    x1, x2 = first["strips"][0].left - 0.07, last["strips"][-1].right + 0.07
    tap(kind, x1, level, x2 - x1)
    if net:
        pin(net, x1 - 0.6, level + 0.5)
        rect("Metal1", x1 - 0.8, level + 0.1, x1 + 0.5, level + 0.9)
    return x1, x2


# input pair ABBA in its own well on tail, out's hold and the fast pin's capacitor between the
# wells, keepers in a vdd well
pair = [("xmref", 2), ("xmsense", 2), ("xmsense", 2), ("xmref", 2)]
keepers = [(f"xmkeep{side}_{index}", 1) for side in ("ref", "sense") for index in range(1, 5)]
y = add_row("pair", y, pair + [(None, 2.0), ("xmouthold", 1), ("xmfastcap", 1), (None, 2.0)] + keepers,
            ["tail|vss", "dref", "dsense", "vdd", "vbp", "vcm|pd", "out|fast"])
placed = rows["pair"]["placed"]
pair_y = rows["pair"]["y"]
tap_y = pair_y + microns(devices["xmref"]["w"]) / int(devices["xmref"]["ng"]) + 1.0
for first, last, net in ((placed[0], placed[3], "tail"), (placed[6], placed[-1], "vdd")):
    x1, x2 = taps("ntap1", first, last, tap_y, f"{net}_pair")
    well(x1 - 0.62, pair_y - 0.62, x2 + 0.62, tap_y + 1.24)
taps("ptap1", placed[4], placed[5], tap_y, "vss_pair")
y = tap_y + 1.3

# fast settle leg with the tail units, its switches and the fast pin's inverters and keeper;
# pmos in a vdd well, nmos beside it
leg = [("xmfast", 7), ("xmtail", 1), ("xmfast", 7), ("xmfastc", 7), ("xmtailc", 1), ("xmfastc", 7)]
switches = [("xmfaston", 1), ("xmfastoff", 1), ("xmfastslew", 1), ("xmfastinvp", 1), ("xmfastbufp", 1)]
logic = [("xmfastinvn", 1), ("xmfastbufn", 1), ("xmfastkeep", 1)]
y = add_row("fast", y, leg + switches + [(None, 1.5)] + logic,
            ["tail_fs", "tail_s|fast_b", "tail|fast_buf", "fast_gate|fast", "vbp|vss", "vbpc|fast_slew", "vdd"])
placed = rows["fast"]["placed"]
fast_y = rows["fast"]["y"]
fast_tap_y = fast_y + 2.0
x1, x2 = taps("ntap1", placed[0], placed[len(leg) + len(switches) - 1], fast_tap_y, "vdd_fast")
well(x1 - 0.62, fast_y - 0.62, x2 + 0.62, fast_tap_y + 1.24)
taps("ptap1", placed[len(leg) + len(switches)], placed[-1], fast_tap_y, "vss_fast")
y = fast_tap_y + 1.6

HEIGHT = max(ARRAY_TOP + OVERHANG, y + 0.4)
while HEIGHT - cuts[-1] > 29.0:
    cuts.append(min(cuts[-1] + 29.0, HEIGHT - 15.0))
assert drawn == {name: int(entry["ng"]) for name, entry in devices.items() if "ng" in entry}
assert cuts[0] < 29.5 and all(upper - lower < 30.6 for lower, upper in zip(cuts, cuts[1:]))
assert not any(row["bottom"] < cut < row["top"] for row in rows.values() for cut in cuts)


# tracks, left spines and the crossing column

reach = {}
coax = {}


def spine(net, x, level):
    square("Via2", x, level, CUT)
    square("Metal2", x, level, PAD)
    low, high = reach.get((net, x), (level, level))
    reach[(net, x)] = (min(low, level), max(high, level))


def jumper(level, x1, x2):
    for x in (x1, x2):
        square("Via1", x, level, CUT)
        square("Metal1", x, level, PAD)
        square("Metal2", x, level, PAD)
    rect("Metal1", x1, level - PAD / 2, x2, level + PAD / 2)


# two tracks of a shielded net one pitch apart (psense between p1 and p2) are joined into one
# band, and only the lower one runs on to the column
followers = {name: lower for name, entry in tracks.items() for lower, other in tracks.items()
             if entry["net"] in SHIELD and other["net"] == entry["net"]
             and abs(entry["y"] - other["y"] - PITCH) < 1e-6}

# the pd inverter's output crosses the band just past its devices, from n11 to p1
cross_x = max(max(tracks[f"pd_b_{row}"]["pins"]) for row in ("n11", "p1")) + 1.0
for row in ("n11", "p1"):
    tracks[f"pd_b_{row}"]["pins"].append(cross_x)
    spine("pd_b", cross_x, tracks[f"pd_b_{row}"]["y"])

# fast and pd come in at the bottom edge and run along it to their columns
PORT_X = {"pd": 10.0, "fast": 12.0}
for net, level in (("pd", 1.25), ("fast", 0.45)):
    track(f"{net}_port", net, level)
    tracks[f"{net}_port"]["pins"].append(PORT_X[net])
    rect("Metal3", PORT_X[net] - 0.3, 0.0, PORT_X[net] + 0.3, level + PAD / 2)

# the diodes' tracks between two cuts meet on a riser under a roof, and only the one nearest the
# band jumps into the node's column, which keeps the two columns short beside each other
RISER_X = JUMP_X - 1.6
RISER_ROWS = {"psense": ["p1", "p2", "p3", "p4", "p5"], "nsink": ["n7", "n8", "n9", "n10"]}
risers = {}
for net, names in RISER_ROWS.items():
    group = [f"{net}_{row}" for row in names if f"{net}_{row}" not in followers]
    nearest = min(group, key=lambda name: abs(tracks[name]["y"] - tracks["nn"]["y"]))
    risers[net] = (group, nearest)

# the left spine is vdd above the band, so vss reaches the top rows by the outer nsink wall
VSS_WALL_X = COAX_X["nsink"] + WALL
wall_top = 0.0

for name, entry in tracks.items():
    net, level, pins = entry["net"], entry["y"], list(entry["pins"])
    if net == "vss" and level > pmos_bottom:
        pins.append(VSS_WALL_X)
        square("Via2", VSS_WALL_X, level, CUT)
        square("Metal2", VSS_WALL_X, level, PAD)
        wall_top = max(wall_top, level + PAD / 2)
    elif net in SPINE_X:
        pins.append(SPINE_X[net])
        spine(net, SPINE_X[net], level)
    if net in COLUMN_X:
        pins.append(COLUMN_X[net])
        spine(net, COLUMN_X[net], level)
    if net in SHIELD and name in risers[net][0]:
        # the tracks are metal2 already, so the riser takes no via
        pins.append(RISER_X)
        low, high = reach.get((net, RISER_X), (level, level))
        reach[(net, RISER_X)] = (min(low, level), max(high, level))
    if net in SHIELD and name not in followers and (name not in risers[net][0] or name == risers[net][1]):
        # under the other columns on metal1, into the node's own column
        pins.append(JUMP_X)
        jumper(level, JUMP_X, COAX_X[net])
        low, high = coax.get(net, (level, level))
        coax[net] = (min(low, level), max(high, level))
    if name in ("vcm_low", "nn", "vcm_high"):
        pins.append(0.0)
    if name in ("vcm_low", "vcm_high"):
        pins.append(band_end)
    if pins:
        left, right = max(min(pins) - PAD / 2, 0.0), max(pins) + PAD / 2
        entry["span"] = (left, right)
        rect(entry["metal"], left, level - entry["width"] / 2, right, level + entry["width"] / 2)

for name, leader in followers.items():
    upper, lower = tracks[name], tracks[leader]
    left, right = max(upper["span"][0], lower["span"][0]), min(upper["span"][1], lower["span"][1])
    rect("Metal2", left, lower["y"], right, upper["y"])

port_y["vss"] = ties["vss"][0]
for net, level in port_y.items():
    rect("Metal3", 0.0, level - STUB / 2, SPINE_X[net] + PAD / 2, level + STUB / 2)
    spine(net, SPINE_X[net], level)
for net, levels in ties.items():
    for level in levels:
        square("Via1", SPINE_X[net], level, CUT)
        low, high = reach[(net, SPINE_X[net])]
        reach[(net, SPINE_X[net])] = (min(low, level), max(high, level))
for (net, x), (low, high) in reach.items():
    rect("Metal2", x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)


# shields of psense and nsink

SPACE = 0.24
WIDE_SPACE = 0.6
# M1.e: Metal1 beside a line wider than 0.3 um, over a run above 1 um
M1_WIDE_SPACE = 0.22
MARGIN = 0.6
# magic counts the fringe of an edge out to 8 um, so roofs and floors reach well past their tracks
FRINGE = 3.0
FLOOR = 5.0
NOTCH = 2.0
shields = []
floors = []


def cut_end(cut):
    if any(low - FRINGE <= cut <= high + FRINGE for low, high in coax.values()):
        return coax_roof["psense"][0] - WIDE_SPACE
    return WIDTH


def crowded(entry, x1, x2):
    """Whether another net's track runs one pitch from a track between x1 and x2, so that wide
    metal there must not take the track in."""
    return any(other["metal"] == "Metal3" and other["net"] != entry["net"] and "span" in other
               and abs(other["y"] - entry["y"]) < PITCH + 1e-6
               and max(other["span"][0], entry["span"][0], x1 - WIDE_SPACE)
               < min(other["span"][1], entry["span"][1], x2 + WIDE_SPACE)
               for other in tracks.values())


def shield(rail, x1, x2, low, high, centre, below=WIDE_SPACE, above=WIDE_SPACE):
    """Metal3 on a rail from low to high, cut back on either side of centre to clear the other
    nets' tracks below and above centre by the spaces given. Shields merge into wide metal, so
    they keep the wide-metal space from the plate's cut strips and the other rail's shields, and
    wide ones also from a track of their own rail that they cannot take in."""
    others = []
    for other in tracks.values():
        if other["metal"] != "Metal3" or "span" not in other:
            continue
        if other["net"] != rail:
            gap = below if other["y"] < centre else above
        elif high - low > 5.0 and crowded(other, x1, x2):
            gap = WIDE_SPACE
        else:
            continue
        others.append((other["y"] - other["width"] / 2, other["y"] + other["width"] / 2, *other["span"], gap))
    others += [(cut - 0.8, cut + 0.8, 0.0, cut_end(cut), WIDE_SPACE) for cut in cuts]
    others += [(*box, WIDE_SPACE) for net, box in shields if net != rail]
    for bottom, top, left, right, gap in others:
        clear = gap - 1e-6
        if right <= x1 - clear or left >= x2 + clear or bottom >= high + clear or top <= low - clear:
            continue
        if bottom > centre:
            high = min(high, bottom - gap)
        else:
            assert top < centre, (rail, x1, centre)
            low = max(low, top + gap)
    rect("Metal3", x1, low, x2, high)
    shields.append((rail, (low, high, x1, x2)))


# the columns between walls on their rail; the nsink column takes vss from the tie row nearest its
# foot, because the psense column lies between it and the vss roofs
middle = (COAX_X["psense"] + COAX_X["nsink"]) / 2
coax_roof = {"psense": (COLUMN_X["pref"] + PAD / 2 + WIDE_SPACE + 0.05, middle - WIDE_SPACE / 2),
             "nsink": (middle + WIDE_SPACE / 2, WIDTH - 0.3)}
for net, (low, high) in coax.items():
    x = COAX_X[net]
    rect("Metal2", x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
    left, right = coax_roof[net]
    shield(SHIELD[net], left, right, low - FRINGE, high + FRINGE, (low + high) / 2)
    tie = min(ties["vss"], key=lambda level: abs(level - low))
    bottom = min(tie, low - FRINGE) if net == "nsink" else low - FRINGE
    for side in (-WALL, WALL):
        top_end = max(high + FRINGE, wall_top) if x + side == VSS_WALL_X else high + FRINGE
        rect("Metal2", x + side - PAD / 2, bottom - PAD / 2, x + side + PAD / 2, top_end)
        for index in range(int((high - low + FRINGE) / 4.0) + 1):
            square("Via2", x + side, low - FRINGE + 0.4 + index * 4.0, CUT)
    if net == "nsink":
        rect("Metal1", EDGE_ROOM - 1.0, tie - 0.3, x + WALL + PAD / 2, tie + 0.3)
        for side in (-WALL, WALL):
            square("Via1", x + side, tie, CUT)

# the risers' roofs, broken at the cuts they pass under
for net in risers:
    low, high = reach[(net, RISER_X)]
    edges = [low - MARGIN] + [value for cut in cuts if low < cut < high for value in (cut - 1.4, cut + 1.4)]
    edges.append(high + MARGIN)
    for start, stop in zip(edges[::2], edges[1::2]):
        shield(SHIELD[net], RISER_X - 1.5, RISER_X + 1.5, start, stop, (start + stop) / 2)

# n-well on vdd under psense wherever it leaves the pmos well
low, high = coax["psense"]
left, right = coax_roof["psense"]
well(left, low - 0.4, right, pmos_bottom + 0.6)
well(EDGE_ROOM, pmos_bottom, right, high + FRINGE)
for entry in tracks.values():
    if entry["net"] == "psense" and entry["y"] < pmos_bottom:
        well(entry["span"][0] - 2 * MARGIN, entry["y"] - FLOOR, left + 0.6, entry["y"] + 0.5)

# magic hands the fringe of the nsink devices below the band and of the psense devices above it
# to whichever rail lies under the band. The pmos well reaches two thirds of the way down, which
# splits that fringe between psense to vss and nsink to vdd.
nsink_top = max(strip.top for piece in rows["n11"]["placed"] for strip in piece["strips"])
psense_bottom = min(strip.bottom for piece in rows["p1"]["placed"] for strip in piece["strips"])
well(band_end + 2.0, nsink_top + (psense_bottom - nsink_top) / 3, EDGE_ROOM + 0.5, pmos_bottom)

# a floor on metal1 where a track passes over the other rail's substrate or well, clear of the
# other node's tracks; the floor is wide, so it keeps M1.e's space from the gate plate
for entry in tracks.values():
    net, level = entry["net"], entry["y"]
    if net not in SHIELD or (net == "psense") == (level > pmos_bottom):
        continue
    start = entry["span"][0]
    if entry["devices"] > level:
        low, high = level - FLOOR, entry["bar"] - M1_WIDE_SPACE
    else:
        low, high = entry["bar"] + M1_WIDE_SPACE, level + FLOOR
    for other in tracks.values():
        if other["net"] in SHIELD and other["net"] != net and other["span"][1] > start:
            if other["y"] < level:
                low = max(low, other["y"] + FRINGE)
            else:
                high = min(high, other["y"] - FRINGE)
    rect("Metal1", start - 2 * MARGIN, low, JUMP_X - 0.4, high)
    floors.append((start - 2 * MARGIN, low, high))
    for name in ("Via1", "Via2"):
        square(name, start - 0.8, level, CUT)
    for name in ("Metal2", "Metal3"):
        square(name, start - 0.8, level, PAD)

# tie rows, each stopped short of a floor that reaches over it
for kind, level in tie_rows:
    end = min([left - 2.0 for left, low, high in floors if low < level + 1.0 and high > level],
              default=EDGE_ROOM)
    tap(kind, 0.4, level, end - 0.4)

# a roof over each track, reaching the rail's spine where it passes and the node's column,
# and stretched away from its devices
for entry in tracks.values():
    net, level = entry["net"], entry["y"]
    if net not in SHIELD:
        continue
    rail = SHIELD[net]
    x1 = entry["span"][0] - 2 * MARGIN
    low, high = reach.get((rail, SPINE_X[rail]), (None, None))
    if low is not None and low <= level <= high:
        x1 = SPINE_X[rail] - PAD / 2
        square("Via2", SPINE_X[rail], level, CUT)
    x2 = COAX_X[net]
    for other, (start, stop) in coax.items():
        if COAX_X[other] < x2 and start - FRINGE <= level <= stop + MARGIN:
            x2 = coax_roof[other][0] - WIDE_SPACE
    # the track's neighbours on the side of its devices are one pitch away
    if entry["devices"] > level:
        low, high, spaces = level - FRINGE, level + MARGIN, (WIDE_SPACE, SPACE)
    else:
        low, high, spaces = level - MARGIN, level + FRINGE, (SPACE, WIDE_SPACE)
    for other in tracks.values():
        if other["net"] == rail and abs(other["y"] - level) < PITCH + 1e-6:
            low, high = min(low, other["y"] - PAD / 2), max(high, other["y"] + PAD / 2)
    shield(rail, x1, x2, low, high, level, *spaces)

# the diodes over the whole height of their rows and on to the next cut away from their tracks,
# the output devices only on the side of their gate bars, clear of their drains on nn
for row in rows.values():
    for piece in row["placed"]:
        name, strips = piece["name"], piece["strips"]
        low, high = row["bottom"] + 0.1, row["top"] - 0.1
        reach_x = FRINGE
        if name in ("xmpsense", "xmnsink"):
            if row["flip"]:
                low = max([cut for cut in cuts if cut < low], default=low)
            else:
                high = min([cut for cut in cuts if cut > high], default=high)
        elif name in ("xmsource", "xmsink"):
            reach_x = 0.5
            if row["flip"]:
                low = strips[0].top + 0.4
            else:
                high = strips[0].bottom - 0.4
        else:
            continue
        rail = SHIELD[devices[name]["nodes"][1]]
        shield(rail, strips[0].left - reach_x, strips[-1].right + reach_x, low, high, strips[0].center().y)
        if name in ("xmsource", "xmsink"):
            # the gates too, with a notch round the drain on nn
            low, high = strips[0].bottom - 0.4, strips[0].top + 0.4
            if row["flip"]:
                high += 0.5
            else:
                low -= 0.5
            for left, right in ((strips[0].left - reach_x, strips[1].left - NOTCH),
                                (strips[1].right + NOTCH, strips[2].right + reach_x)):
                shield(rail, left, right, low, high, strips[0].center().y)

nn_end = min(tracks["nn"]["pins"]) - 0.8
low, high = tracks["vcm_low"]["y"], tracks["vcm_high"]["y"]
rect("Metal2", 0.0, low - STUB / 2, nn_end, high + STUB / 2)
for x in (7.0, nn_end - 0.5):
    for level in (low, high):
        square("Via2", x, level, CUT)


# c_s: top plates (TopMetal1) on vcm, bottom plates (Metal5) on nn over the metal4 plate on vcm

units = []
for row in range(2):
    for column in range(3):
        x = ARRAY_X + MIM_EDGE + column * PITCH_X
        y = ARRAY_Y + MIM_EDGE + row * PITCH_Y
        place("cmim", {"w": f"{cs_w:g}u", "l": f"{cs_l:g}u"}, x, y)
        units.append((x, y, column, row))

STRAP = 4.0
for x, y, column, row in units:
    if column < 2:
        middle = y + cs_l / 2
        rect("Metal5", x + cs_w, middle - STRAP / 2, x + PITCH_X, middle + STRAP / 2)
        rect("TopMetal1", x + cs_w - 1.0, middle - cs_l / 4 - STRAP / 2, x + PITCH_X + 1.0,
             middle - cs_l / 4 + STRAP / 2)
    if row < 1:
        middle = x + cs_w / 2
        rect("Metal5", middle - STRAP / 2, y + cs_l, middle + STRAP / 2, y + PITCH_Y)
        rect("TopMetal1", middle - cs_w / 4 - STRAP / 2, y + cs_l - 1.0, middle - cs_w / 4 + STRAP / 2,
             y + PITCH_Y + 1.0)

# nn leaves the lower left bottom plate through a hole in the metal4 plate
level = tracks["nn"]["y"]
tab = (ARRAY_X - 2.6, level - 1.2, ARRAY_X + 1.0, level + 1.2)
rect("Metal5", *tab)
island = (tab[0] + 0.2, level - 0.9, ARRAY_X - 0.2, level + 0.9)
rect("Metal4", *island)
via_array("Via4", *island, 0.19, 0.29)
via_array("Via3", island[0], level - 0.3, island[2], level + 0.3, 0.19, 0.22)
hole = kdb.Box(um(island[0] - 0.8), um(island[1] - 0.8), um(island[2] + 0.8), um(island[3] + 0.8))

# Magic leaves about 13 aF/um of a bottom plate's outer edge on the substrate even over the metal4
# plate, 16 fF around the array, so a vcm ring on metal5 takes that fringe
nn_plates = kdb.Region(kdb.Box(um(ARRAY_X), um(ARRAY_Y), um(WIDTH - OVERHANG), um(ARRAY_TOP)))
nn_plates += kdb.Region(kdb.Box(*[um(value) for value in tab]))
nn_plates.merge()
ring = nn_plates.sized(um(1.6)) - nn_plates.sized(um(0.6))
top.shapes(layer["Metal5"]).insert(ring)
inner, outer = ARRAY_X - 1.1, WIDTH - OVERHANG + 1.1
lower, upper = ARRAY_Y - 1.1, ARRAY_TOP + 1.1
for index in range(int((upper - lower) / 12.0)):
    y = lower + 6.0 + index * 12.0
    if all(abs(y - cut) > 3.0 for cut in cuts) and abs(y - level) > 6.0:
        via_array("Via4", inner - 0.3, y - 1.5, inner + 0.3, y + 1.5, 0.19, 0.29)
        via_array("Via4", outer - 0.3, y - 1.5, outer + 0.3, y + 1.5, 0.19, 0.29)
for index in range(int((outer - inner) / 12.0)):
    x = inner + 6.0 + index * 12.0
    via_array("Via4", x - 1.5, lower - 0.3, x + 1.5, lower + 0.3, 0.19, 0.29)
    via_array("Via4", x - 1.5, upper - 0.3, x + 1.5, upper + 0.3, 0.19, 0.29)

# top plates down to the ring beside the upper left unit
x, y = units[3][:2]
middle = y + cs_l / 2
rect("TopMetal1", inner - 0.9, middle - 2.0, x + 1.0, middle + 2.0)
via_array("TopVia1", inner - 0.25, middle - 1.3, inner + 0.25, middle + 1.3, 0.42, 0.42)

plate = kdb.Region(kdb.Box(0, 0, um(WIDTH), um(HEIGHT))) - kdb.Region(hole)
for cut in cuts:
    plate -= kdb.Region(kdb.Box(0, um(cut - 0.4), um(WIDTH), um(cut + 0.4)))
    rect("Metal3", 0.0, cut - 0.8, cut_end(cut), cut + 0.8)
    for index in range(int(WIDTH / 10.0)):
        for side in (-0.6, 0.6):
            square("Via3", 5.0 + index * 10.0, cut + side, CUT)
top.shapes(layer["Metal4"]).insert(plate)

for name, entry in tracks.items():
    if entry["net"] == "vcm":
        start, stop = (7.0, band_end) if name != "vcm_pair" else (min(entry["pins"]), max(entry["pins"]))
        for x in (start, (start + stop) / 2, stop):
            square("Via3", x, entry["y"], CUT)
            square("Metal3", x, entry["y"], PAD)


# port labels at the left edge

port_y.update({"vcm": tracks["vcm_low"]["y"], "nn": tracks["nn"]["y"]})
for net, level in port_y.items():
    top.shapes(layer["Metal3.text"]).insert(kdb.Text(net, kdb.Trans(um(0.5), um(level))))
for net, x in PORT_X.items():
    top.shapes(layer["Metal3.text"]).insert(kdb.Text(net, kdb.Trans(um(x), um(0.2))))

drawing.write(OUTPUT)
