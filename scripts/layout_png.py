#!/usr/bin/env python3
# ============================================================================
# layout_png.py  --  picture of a drawn cell from its GDS
# ============================================================================

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1200


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # Keep the picture square to the cell so that its size stays small
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / max(box.width(), 1e-3)))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
