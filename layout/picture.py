"""Render a GDS layout to a PNG for the datasheet: python3 layout/picture.py CELL.gds OUT.png"""

import os
import sys

import klayout.lay as lay

WIDTH = 900


def main(gds, png):
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    view.resize(WIDTH, height)
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
