#!/usr/bin/env python3
"""PNG of a drawn leaf with KLayout's LayoutView and the kit's layer colours.

    $PYTHON_EXE scripts/plot_leaf.py build/gds/driver.gds doc/img/driver.png [width in px]

Shows Activ, pSD, poly, Metal1 and Metal2 filled, and the wells, ThickGateOx, the upper metals and
the MIM as outlines. Contacts and vias are left out so the fingers stay visible. The slice hides its
Metal4 and Metal5 copies of the straps, which would cover the fingers.
"""
import os
import sys

import klayout.lay as lay

FILLED = {(1, 0), (5, 0), (14, 0), (8, 0), (10, 0)}
OUTLINE = {(31, 0), (44, 0), (30, 0), (50, 0), (36, 0), (126, 0), (134, 0)}
HIDDEN = {"clamp_slice": {(31, 0), (50, 0), (36, 0)}}


def main(gds, png, width=None):
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    top = view.cellview(0).layout().top_cell()
    shown = (FILLED | OUTLINE) - HIDDEN.get(top.name, set())
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in shown
        if key in OUTLINE:
            node.dither_pattern = 1       # hollow: outline only
            node.width = 2
        iterator.next()
    box = top.dbbox().enlarged(0.3, 0.3)
    width = width or (800 if box.width() > box.height() else 520)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
    print(f"{png}: {width} x {height} px, {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
