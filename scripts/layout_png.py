"""Draws a layout as a small PNG with the kit's layer colours.

usage: $PYTHON_EXE scripts/layout_png.py CELL.gds CELL.png
"""
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"{gds} does not exist")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 600)


if __name__ == "__main__":
    main()
