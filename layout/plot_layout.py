#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py : labelled layout plot of the drawn core
# ==============================================================================
# Generates doc/conquad_core_layout.png (make layout-png).  Each unit is named
# from the instance name that the Magic script gives it (xs1_3 is a unit of
# MS1, xdt_0 a triode-column dummy).
import re
import sys

import klayout.db as db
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

# annotation layers, drawn over the layout in this order
BACKING  = (253, 0, 0xffffff, 0)
BAR      = (254, 0, 0x000000, 0)
LABEL    = (255, 0, 0x000000, 1)
CHAR_EM  = 0.8              # advance of one character in text heights

WIDTH_PX = 640
TEXT_UM  = 2.4              # unit labels
TITLE_UM = 3.6              # group captions
SCALE_UM = 20.0

METAL3_TEXT = (30, 25)

UNIT = re.compile(r"x(d?)([stf])(\d?)_\d+$")
GROUP = {"s": ("sinks", "MS"), "f": ("followers", "MF"), "t": ("triode quad", "MT")}


class PlotError(Exception):
    pass


def units(top):
    """(group, label, box) of every device unit placed in top."""
    found = []
    for inst in top.each_inst():
        name = inst.property(61)
        match = UNIT.match(str(name)) if name is not None else None
        if not match:
            continue
        dummy, group, device = match.groups()
        if bool(dummy) == bool(device):
            raise PlotError(f"instance {name}: neither a device unit nor a dummy")
        label = "dummy" if dummy else GROUP[group][1] + device
        found.append((group, label, inst.dbbox()))
    if {group for group, _, _ in found} != set(GROUP):
        raise PlotError("the cell lacks named sink, follower or triode units; was it written by the Magic script?")
    return found


def trunk_order(layout, top):
    """D-net trunk labels on Metal3, left to right."""
    index = layout.find_layer(*METAL3_TEXT)
    labels = [] if index is None else [
        (shape.dtext.x, shape.text_string) for shape in top.shapes(index).each() if shape.is_text()]
    names = [name for _, name in sorted(labels) if re.fullmatch(r"D\d", name)]
    if sorted(names) != ["D1", "D2", "D3", "D4"]:
        raise PlotError(f"trunk labels D1 to D4 expected on Metal3, found {names}")
    return names


def text(shapes, string, x, y, size, halign=1):
    label = db.DText(string, db.DTrans(db.DVector(x, y)), size, -1)
    label.halign, label.valign = halign, 1
    shapes.insert(label)


def annotate(layout, top):
    labels = top.shapes(layout.layer(*LABEL[:2]))
    backing = top.shapes(layout.layer(*BACKING[:2]))
    bar = top.shapes(layout.layer(*BAR[:2]))
    cell_box = top.dbbox()
    groups = {}
    for group, label, box in units(top):
        centre = box.center()
        half = len(label) * CHAR_EM * TEXT_UM / 2 + 0.6
        backing.insert(db.DBox(centre.x - half, centre.y - 0.8 * TEXT_UM, centre.x + half, centre.y + 0.8 * TEXT_UM))
        text(labels, label, centre.x, centre.y, TEXT_UM)
        groups[group] = groups.get(group, db.DBox()) + box

    # captions above the columns; the triode quad's in the gap above it
    for group, box in groups.items():
        y = cell_box.top + 5.0 if group != "t" else box.top + 4.0
        text(labels, GROUP[group][0], box.center().x, y, TITLE_UM)
    trunks = "channel trunks " + " ".join(trunk_order(layout, top))
    text(labels, trunks, groups["t"].left + 1.5, groups["t"].top + 12.0, TEXT_UM, halign=0)
    text(labels, "VSS rail", groups["t"].center().x, cell_box.bottom - 3.5, TEXT_UM)

    # scale bar
    x0, y0 = cell_box.left + 2.0, cell_box.bottom - 4.5
    bar.insert(db.DBox(x0, y0, x0 + SCALE_UM, y0 + 1.0))
    text(labels, f"{SCALE_UM:g} um", x0 + SCALE_UM + 2.0, y0 + 0.5, TEXT_UM, halign=0)
    return cell_box.enlarged(db.DVector(3.0, 0)) + db.DBox(cell_box.left, cell_box.bottom - 8.0,
                                                           cell_box.right, cell_box.top + 9.0)


def main(gds, cell, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise PlotError(f"{gds}: no cell {cell}")
    box = annotate(layout, top)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "2")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("text-color", "#000000")
    view.show_layout(layout, True)
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS + [BACKING, BAR, LABEL]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    height_px = int(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py GDS CELL PNG")
    try:
        main(*sys.argv[1:])
    except PlotError as error:
        sys.exit(f"plot_layout.py: {error}")
