#!/usr/bin/env python3
"""Writes a PNG of a GDS with KLayout, the kit's layer properties when they are found.

  layout_png.py LAYOUT.gds OUT.png [WIDTH]
"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH]", file=sys.stderr)
        return 2
    if not os.path.isfile(argv[1]):
        print(f"layout_png: no file {argv[1]}", file=sys.stderr)
        return 1
    width = int(argv[3]) if len(argv) == 4 else 900
    view = lay.LayoutView()
    view.load_layout(argv[1], True)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width()) if box.width() > 0 else width
    view.save_image(argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
