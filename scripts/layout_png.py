#!/usr/bin/env python3
"""Layout picture"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 800


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"layout_png: no such file {gds}", file=sys.stderr)
        return 1

    # find the kit's layer colours
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        print(f"layout_png: no layer properties at {lyp}", file=sys.stderr)
        return 1

    # load the top cell
    view = lay.LayoutView()
    view.load_layout(gds, False)
    layout = view.active_cellview().layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"layout_png: {gds} has {len(tops)} top cells, expected one", file=sys.stderr)
        return 1
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()

    # render at a fixed width
    box = tops[0].dbbox()
    height_px = max(100, int(WIDTH_PX * box.height() / max(box.width(), 1e-9)))
    print(f"layout_png: {tops[0].name} {box.width():.1f} um x {box.height():.1f} um -> {png}")
    view.save_image(png, WIDTH_PX, height_px)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
