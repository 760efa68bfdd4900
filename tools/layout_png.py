#!/usr/bin/env python3
# ==============================================================================
# layout_png.py : renders a GDS to a PNG in the kit's colours
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
HEIGHT = 1000            # pixels; the width follows the cell's shape


def render(gds, png, height=HEIGHT):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    if box.empty() or box.height() <= 0:
        raise ValueError(f"{gds} holds no shapes")
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=HEIGHT)
    arguments = parser.parse_args(argv)
    try:
        render(arguments.gds, arguments.png, arguments.height)
    except (OSError, ValueError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
