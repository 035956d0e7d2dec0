#!/usr/bin/env python3
# ==============================================================================================
# plot_core.py  renders the drawn core to PNG
# ==============================================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WHOLE = (1000, 815)
ZOOM  = (640, 560)


def main():
    if len(sys.argv) not in (3, 7):
        sys.exit("usage: plot_core.py GDS PNG [X0 Y0 X1 Y1]")
    gds, png = sys.argv[1], sys.argv[2]
    box = [float(x) for x in sys.argv[3:]]

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # Stipples of the whole array alias into noise at this scale and triple the file size.
    if box:
        view.set_config("text-visible", "true")
        view.zoom_box(db.DBox(*box))
        view.save_image(png, *ZOOM)
    else:
        view.set_config("text-visible", "false")
        view.set_config("no-stipple", "true")
        view.zoom_fit()
        view.save_image(png, *WHOLE)


if __name__ == "__main__":
    main()
