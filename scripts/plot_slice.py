#!/usr/bin/env python3
"""PNG of a drawn leaf with KLayout's LayoutView and the kit's layer colours.

    $PYTHON_EXE scripts/plot_slice.py build/gds/clamp_slice.gds doc/img/clamp_slice.png

Shows Activ, pSD, gate poly, Metal1 and Metal2, and the outlines of ThickGateOx, the Metal3 GATE
branch and the TopMetal strips; contacts, vias and the Metal4/Metal5 copies of the straps are left
out so the fingers stay visible.
"""
import os
import sys

import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (14, 0), (44, 0), (8, 0), (10, 0), (30, 0), (126, 0), (134, 0)}
OUTLINE = {(44, 0), (126, 0), (134, 0), (30, 0)}


def main(gds, png, width=520):
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if key in OUTLINE:
            node.dither_pattern = 1       # hollow: outline only
            node.width = 2
        iterator.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.3, 0.3)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
