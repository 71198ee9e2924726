import os

import klayout.db as kdb

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.text": (50, 25), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}


def um(value):
    return int(round(value * 1000))


def microns(text):
    return float(text.lower().rstrip("u"))


def read_devices(path, subckt):
    """{instance: its nodes, model and parameters} of one subcircuit of a schematic."""
    devices = {}
    inside = False
    with open(path) as netlist:
        for line in netlist:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == subckt
            elif words[0].lower() == ".ends":
                inside = False
            elif inside:
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.split("=") for word in words if "=" in word)
                devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], **params}
    return devices


class Drawing:
    """One top cell of the kit's technology, drawn in micrometres."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(kdb.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                         um(max(x1, x2)), um(max(y1, y2))))

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, params, x, y, rotation=0):
        """A PCell of the kit's device library, and a function that lists its shapes on a layer."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        trans = kdb.Trans(rotation, False, um(x), um(y))
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))

        def shapes(name):
            boxes = [shape.bbox().transformed(trans).to_dtype(self.layout.dbu)
                     for shape in cell.shapes(self.layer[name]).each()]
            return sorted(boxes, key=lambda box: (box.left, box.bottom))
        return shapes

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
