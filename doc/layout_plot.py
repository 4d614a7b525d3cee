"""Draws doc/off_detector_layout.png from the GDS that `make layout` writes."""

import os
import sys

import klayout.lay as lay

LAYOUT = "build/layout/off_detector.gds"
PICTURE = "doc/off_detector_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(layout=LAYOUT, picture=PICTURE, width=900):
    if not os.path.exists(layout):
        sys.exit(f"{layout} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(picture, width, height)
    print(f"{picture} drawn from {layout}")


if __name__ == "__main__":
    main(*sys.argv[1:])
