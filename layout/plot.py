import os
import struct
import zlib

import klayout.db as kdb
import klayout.lay as klay

SOURCE = "build/gds/dda.gds"
OUTPUT = "doc/dda_layout.png"
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 1600


def add_text(path, key, value):
    """Insert a tEXt chunk after IHDR, because KLayout writes no metadata of its own."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    end_of_header = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


view = klay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(OUTPUT, WIDTH, height, 0, 1, 0, box.enlarged(2, 2), False)
add_text(OUTPUT, "Software", "layout/plot.py with KLayout")
add_text(OUTPUT, "Description", "DDA layout drawn by layout/plot.py from " + SOURCE)
