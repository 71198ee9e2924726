import klayout.db as db
import pytest

from layout import lef


def write_tile(path, labels=True):
    """A tile of 10 x 30 um whose corner is set by Metal1 in a subcell, and a labelled
    Metal4 strap drawn as two overlapping shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tile")
    leaf = layout.create_cell("leaf")
    leaf.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 2, 5))
    top.insert(db.DCellInstArray(leaf.cell_index(), db.DTrans(db.DVector(8, 25))))
    metal4 = top.shapes(layout.layer(50, 0))
    metal4.insert(db.DBox(0, 0, 1, 20))
    metal4.insert(db.DBox(0, 10, 1, 15))
    metal4.insert(db.DBox(5, 0, 6, 10))
    metal4.insert(db.DBox(7, 0, 8, 3))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(2, 2, 4, 4))
    if labels:
        top.shapes(layout.layer(50, 25)).insert(db.DText("vdd", db.DTrans(db.DVector(0.5, 0.5))))
        top.shapes(layout.layer(50, 25)).insert(db.DText("fast", db.DTrans(db.DVector(5.5, 0.5))))
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_pins_and_obstructions(tmp_path):
    layout, top = read(write_tile(tmp_path / "tile.gds"))
    metal = lef.metals(layout, top)
    ports = lef.pins(layout, top, metal)
    assert sorted(metal) == ["Metal1", "Metal2", "Metal4"]
    assert ports["vdd"][0] == "Metal4"
    assert [polygon.bbox() for polygon in ports["vdd"][1]] == [db.Box(0, 0, 1000, 20000)]

    blocked = lef.obstructions(metal, ports)
    assert [shape.bbox() for shape in blocked["Metal1"]] == [db.Box(8000, 25000, 10000, 30000)]
    assert [shape.bbox() for shape in blocked["Metal2"]] == [db.Box(2000, 2000, 4000, 4000)]
    assert [shape.bbox() for shape in blocked["Metal4"]] == [db.Box(7000, 0, 8000, 3000)]


def test_macro_text(tmp_path):
    gds = write_tile(tmp_path / "tile.gds")
    lef.main(str(gds), str(tmp_path / "lef" / "tile.lef"))
    text = (tmp_path / "lef" / "tile.lef").read_text()
    lines = [line.strip() for line in text.splitlines()]
    assert "SIZE 10.000 BY 30.000 ;" in lines
    assert "DATABASE MICRONS 1000 ;" in lines
    vdd = lines[lines.index("PIN vdd"):lines.index("END vdd")]
    assert vdd[1:5] == ["DIRECTION INOUT ;", "USE POWER ;", "PORT", "LAYER Metal4 ;"]
    assert vdd[5] == "RECT 0.000 0.000 1.000 20.000 ;"
    fast = lines[lines.index("PIN fast"):lines.index("END fast")]
    assert fast[1:3] == ["DIRECTION INPUT ;", "USE SIGNAL ;"]
    assert "RECT 8.000 25.000 10.000 30.000 ;" in lines[lines.index("OBS"):]


def test_no_labels(tmp_path):
    layout, top = read(write_tile(tmp_path / "tile.gds", labels=False))
    with pytest.raises(ValueError, match="no labelled port"):
        lef.pins(layout, top, lef.metals(layout, top))
