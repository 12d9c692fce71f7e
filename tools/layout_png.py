# ==========================================================================
# layout_png.py  picture of a drawn cell for the datasheet
# ==========================================================================
"""Renders a GDS file to PNG with the kit's layer colours (KLayout's Python module)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 600
HEIGHT = 800


def render(gds, png):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not kit.is_file():
        raise SystemExit(f"missing layer properties: {kit}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout_png.py CELL.gds OUT.png")
    if not Path(argv[1]).is_file():
        raise SystemExit(f"no such layout: {argv[1]}")
    render(argv[1], argv[2])


if __name__ == "__main__":
    main(sys.argv)
