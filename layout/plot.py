# ============================================================================
# plot.py   PNG of a drawn cell with the kit's layer colours
# ============================================================================
# Usage: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH_PX]

import os
import struct
import sys
import zlib

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"],
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(5, 5)
    height = max(200, int(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    note(png, f"Made by layout/plot.py from {gds}; do not edit.")


def note(png, text):
    """Adds a tEXt comment after the PNG's header chunk."""
    data = open(png, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    open(png, "wb").write(data[:header_end] + chunk + data[header_end:])


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py GDS PNG [WIDTH_PX]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
