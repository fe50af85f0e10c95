#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py -- picture of the routed byte-lane logic
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 640


def main():
    parser = argparse.ArgumentParser(description="PNG of the logic's final layout")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("FLOW_HOME", ""),
                                                        "platforms/asap7/KLayout/asap7.lyp"),
                        help="the kit's KLayout layer properties")
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.layers):
        if not Path(path).is_file():
            sys.exit(f"plot_layout.py: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(arguments.layers)
    top = view.active_cellview().layout().top_cell()
    if top is None or top.bbox().empty():
        sys.exit(f"plot_layout.py: {arguments.gds} holds no layout")

    # cells as outlines, wires and vias drawn
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    view.save_image_with_options(arguments.png, PIXELS, PIXELS, 0, 1, 0, db.DBox(), False)
    print(f"{arguments.png}: {Path(arguments.png).stat().st_size} bytes, die {top.dbbox()}")


if __name__ == "__main__":
    main()
