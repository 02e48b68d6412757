#!/usr/bin/env python3
"""Picture of the drawn core from its GDS, with the kit's layer colours.
Usage: sc_core_layout.py CORE.gds OUTPUT.png
"""
import os
import sys

import pya

WIDTH_PX = 1000


def main(argv):
    if len(argv) != 3:
        print("usage: sc_core_layout.py CORE.gds OUTPUT.png", file=sys.stderr)
        return 2
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"sc_core_layout.py: no layer properties at {properties}", file=sys.stderr)
        return 1
    view = pya.LayoutView()
    view.load_layout(argv[1], False)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH_PX * box.height() / box.width()) + 20
    view.save_image(argv[2], WIDTH_PX, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
