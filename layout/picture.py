# ----------------------------------------------------------------------------
# picture.py: PNG of the drawn bgr_core for the documents
# ----------------------------------------------------------------------------
"""Run in KLayout after `make layout`:

    klayout -zz -rd input=build/gds/bgr_core.gds -rd output=doc/bgr_core_layout.png -r layout/picture.py
"""
import os

import pya

LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH  = 900
HEIGHT = 760


def main():
    source = globals().get("input", "build/gds/bgr_core.gds")
    target = globals().get("output", "doc/bgr_core_layout.png")
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(target, WIDTH, HEIGHT)


main()
