#!/usr/bin/env python3
# ==============================================================================================
# plot_core.py  renders the drawn core to a PNG
# ==============================================================================================
# Run with the Python that has the klayout module:
#   $PYTHON_EXE layout/plot_core.py build/gds/rbs_core.gds doc/rbs_core_layout.png
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 1200, 1030


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main()
