#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py -- picture of the routed byte-lane logic
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 640

# ASAP7 GDS layer of each routing metal, lowest first, and its colour
METALS = [
    ("M1", 19, 0xb0b0b0),
    ("M2", 20, 0x1f5fbf),
    ("M3", 30, 0x2e9e4a),
    ("M4", 40, 0xe08a1e),
    ("M5", 50, 0xc62828),
    ("M6", 60, 0x7b3fa0),
    ("M7", 70, 0x00838f),
    ("M8", 80, 0x5d4037),
    ("M9", 90, 0x455a64),
]
DIE_AREA = (235, 0)
OPAQUE = 0xff000000


def main():
    parser = argparse.ArgumentParser(description="PNG of the logic's final layout")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png", help="picture to write")
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        sys.exit(f"plot_layout.py: {arguments.gds} is missing")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, False)
    layout = view.active_cellview().layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"plot_layout.py: {arguments.gds} holds no layout")

    # metals drawn solid, lowest first, under the die outline
    view.clear_layers()
    drawn = 0
    for name, number, colour in METALS:
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/0"
        layer.name = name
        layer.fill_color = OPAQUE | colour
        layer.frame_color = OPAQUE | colour
        layer.dither_pattern = 0
        layer.width = 0
        view.insert_layer(view.end_layers(), layer)
        drawn += 1
    if not drawn:
        sys.exit(f"plot_layout.py: {arguments.gds} has no routing metal")
    outline = lay.LayerPropertiesNode()
    outline.source = f"{DIE_AREA[0]}/{DIE_AREA[1]}"
    outline.frame_color = OPAQUE
    outline.dither_pattern = 1
    outline.width = 2
    view.insert_layer(view.end_layers(), outline)

    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    view.save_image_with_options(arguments.png, PIXELS, PIXELS, 0, 1, 0, db.DBox(), False)
    print(f"{arguments.png}: {Path(arguments.png).stat().st_size} bytes, die {top.dbbox()}")


if __name__ == "__main__":
    main()
