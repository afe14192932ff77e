#!/usr/bin/env python3
"""Draw a small PNG of the vdta_core layout with KLayout."""

import os
import sys

import klayout.lay as lay

WIDTH = 600


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUTPUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # load the layout and the kit's layer colours
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
