import os
import sys

import klayout.db as kdb

# lef layer names and gds layers of the kit's stream map
METALS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25

# a label not listed here is taken as a digital input
PORTS = {
    "vdd": ("INOUT", "POWER"),
    "vss": ("INOUT", "GROUND"),
    "out": ("OUTPUT", "ANALOG"),
    "inp": ("INPUT", "ANALOG"),
    "inn": ("INPUT", "ANALOG"),
    "iref": ("INPUT", "ANALOG"),
    "vcm": ("INPUT", "ANALOG"),
}
DEFAULT_PORT = ("INPUT", "SIGNAL")


def metals(layout, cell):
    """{lef layer: merged metal of the whole hierarchy} for every metal that is drawn."""
    found = {}
    for name, number in METALS.items():
        region = kdb.Region()
        for datatype in (DRAWING, PIN):
            index = layout.find_layer(number, datatype)
            if index is not None:
                region += kdb.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            found[name] = region.merged()
    return found


def pins(layout, cell, metal):
    """{net: (lef layer, polygons)} of the labels in the top cell, each taking the metal
    polygon under it."""
    found = {}
    for name, number in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for text in cell.shapes(index).each(kdb.Shapes.STexts):
            point, net = text.text_pos, text.text_string
            spot = kdb.Region(kdb.Box(point, point).enlarged(1))
            under = metal.get(name, kdb.Region()).interacting(spot)
            if under.is_empty():
                raise ValueError(f"label {net} at {point} is on no {name}")
            layer, polygons = found.setdefault(net, (name, []))
            if layer != name:
                raise ValueError(f"label {net} is on both {layer} and {name}")
            polygons.extend(polygon for polygon in under.each() if polygon not in polygons)
    if not found:
        raise ValueError(f"{cell.name} has no labelled port")
    return found


def obstructions(metal, ports):
    """{lef layer: pieces} of the metal that no pin takes."""
    taken = {name: kdb.Region() for name in metal}
    for layer, polygons in ports.values():
        for polygon in polygons:
            taken[layer].insert(polygon)
    return {name: pieces(region - taken[name]) for name, region in metal.items()}


def pieces(region):
    # merged polygons can have holes, which lef cannot draw, so every region goes out in slabs
    return list(region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each())


def geometry(polygon, dbu):
    if polygon.is_box():
        box = polygon.bbox()
        corners = (box.left, box.bottom, box.right, box.top)
        return "RECT " + " ".join(f"{value * dbu:.3f}" for value in corners) + " ;"
    points = (f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in polygon.each_point_hull())
    return "POLYGON " + " ".join(points) + " ;"


def macro(layout, cell):
    dbu = layout.dbu
    metal = metals(layout, cell)
    ports = pins(layout, cell, metal)
    box = cell.dbbox()
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / dbu)} ;",
        "END UNITS",
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {0.0 - box.left:.3f} {0.0 - box.bottom:.3f} ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {box.width():.3f} BY {box.height():.3f} ;",
        "  SYMMETRY X Y ;",
    ]

    for net in sorted(ports):
        layer, polygons = ports[net]
        direction, use = PORTS.get(net, DEFAULT_PORT)
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;"]
        for polygon in polygons:
            shapes = pieces(kdb.Region(polygon)) if polygon.holes() else [polygon]
            lines += [f"        {geometry(shape, dbu)}" for shape in shapes]
        lines += ["    END", f"  END {net}"]

    blocked = {layer: shapes for layer, shapes in obstructions(metal, ports).items() if shapes}
    if blocked:
        lines.append("  OBS")
        for layer, shapes in blocked.items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {geometry(shape, dbu)}" for shape in shapes]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(gds, lef):
    layout = kdb.Layout()
    layout.read(gds)
    text = macro(layout, layout.top_cell())
    os.makedirs(os.path.dirname(lef) or ".", exist_ok=True)
    with open(lef, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main(*sys.argv[1:3])
