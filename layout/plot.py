# ============================================================================
# plot.py   PNG of a drawn cell with the kit's layer colours
# ============================================================================
# Usage: $PYTHON_EXE layout/plot.py GDS PNG [WIDTH_PX]

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"],
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot.py GDS PNG [WIDTH_PX]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
