import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 700


def snapshot(gds, png, layers):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: snapshot.py CELL.gds CELL.png")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    snapshot(sys.argv[1], sys.argv[2], properties)
