#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : layout plot of a GDS cell for the datasheet
# ==============================================================================
# Generates doc/conquad_core_layout.png (make layout-png).
import sys

import klayout.lay as lay

# layer, datatype, colour, KLayout stipple (0 solid, 1 hollow, 2 dotted)
LAYERS = [
    (1,  0, 0x8fd18f, 0),   # Activ
    (14, 0, 0xc89000, 1),   # pSD
    (5,  0, 0xd9534f, 2),   # GatPoly
    (8,  0, 0x2060c0, 1),   # Metal1
    (10, 0, 0x8040b0, 0),   # Metal2
    (30, 0, 0x109090, 0),   # Metal3
]

WIDTH_PX = 560


def main(gds, cell, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    top = view.active_cellview().layout().cell(cell)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    box = top.dbbox().enlarged(2.0, 2.0)
    height_px = int(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    main(*sys.argv[1:])
