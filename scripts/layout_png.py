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

    # draw the whole cell at the picture's own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {png} ({WIDTH} x {height})")


if __name__ == "__main__":
    main()
