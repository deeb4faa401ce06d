#!/usr/bin/env python3
"""Generate doc/slice_layout.png, a small picture of the slice, from the GDS that layout/slice.py builds.

    $PYTHON_EXE layout/plot.py [build/slice/slice.gds] [doc/slice_layout.png]

Uses the klayout module's own viewer, headless, with the kit's layer colours; the Metal4 and Metal5 lines
across the cell are left out so that the devices and their wiring show.
"""

import os
import sys

import klayout.lay as lay

HIDDEN = {(50, 0), (66, 0), (67, 0), (49, 0), (63, 0)}  # Metal4, Via4, Metal5, Via3, kit text


def picture(gds, png, width=300):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(0.2, 0.2))
    view.save_image(png, width, round(width * (box.height() + 0.4) / (box.width() + 0.4)))


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/slice/slice.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/slice_layout.png"
    picture(gds, png)
    print(f"{png} from {gds}")
