#!/usr/bin/env python3
# ==============================================================================
# rules.py : own LU.b and wide-metal spacing measure on GDS
# ==============================================================================
# Run under KLayout's Python ($PYTHON_EXE):
#     rules.py build/layout/conquad_core.gds --top conquad_core [--netlist F]
import argparse
import math
import re
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and rule values (um)
# ------------------------------------------------------------------------------

ACTIV        = (1, 0)
GATPOLY      = (5, 0)
PSD          = (14, 0)
NSD_BLOCK    = (7, 21)
NWELL        = (31, 0)
PWELL_BLOCK  = (46, 21)

TIE_DISTANCE = 20.0         # LU.b
DISK_SIDES   = 256          # exact on the axes, 1.5 nm short between them

# rule      layer        gds        wider than   run over   space
SPACING = [
    ("M1.e",   "Metal1",    (8, 0),     0.30,        1.0,    0.22),
    ("M1.f",   "Metal1",    (8, 0),    10.0,        10.0,    0.60),
    ("M2.e",   "Metal2",    (10, 0),    0.39,        1.0,    0.24),
    ("M2.f",   "Metal2",    (10, 0),   10.0,        10.0,    0.60),
    ("M3.e",   "Metal3",    (30, 0),    0.39,        1.0,    0.24),
    ("M3.f",   "Metal3",    (30, 0),   10.0,        10.0,    0.60),
    ("M4.e",   "Metal4",    (50, 0),    0.39,        1.0,    0.24),
    ("M4.f",   "Metal4",    (50, 0),   10.0,        10.0,    0.60),
    ("M5.e",   "Metal5",    (67, 0),    0.39,        1.0,    0.24),
    ("M5.f",   "Metal5",    (67, 0),   10.0,        10.0,    0.60),
    ("TM2.bR", "TopMetal2", (134, 0),   5.0,        50.0,    5.00),
]

MOS_MODEL    = re.compile(r"sg13_(lv|hv)_[np]mos$")
SCALE        = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
AREA_MATCH   = 1e-3         # relative, gate area of GDS against netlist

MARKERS_SHOWN = 20


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: KLayout can't read it ({error})")
    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        return layout, tops[0]
    if not layout.has_cell(top_name):
        raise RuleError(f"{path}: no cell {top_name}")
    return layout, layout.cell(top_name)


def shapes(layout, top, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# LU.b: N+ farther than TIE_DISTANCE from every substrate tie
# ------------------------------------------------------------------------------
# The reach of the ties is their Minkowski sum with an inscribed disk, a true
# distance, so one far end of a long device is seen as well.  The kit deck
# only flags N+ shapes that touch no grown tie at all.  As in that deck, the
# channel counts as N+ and a tie needs no contact.  The sum is taken edge
# by edge, because Region.minkowski_sum on the core's holed tie rings took
# over a hundred times longer for the same result.

def disk(radius, sides=DISK_SIDES):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def lu_uncovered(layout, top):
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ in the layout, LU.b can't be measured")
    nwell = shapes(layout, top, NWELL)
    nplus = activ - shapes(layout, top, PSD) - shapes(layout, top, NSD_BLOCK) - nwell
    ties = (activ & shapes(layout, top, PSD)) - nwell - shapes(layout, top, PWELL_BLOCK)
    pen = disk(TIE_DISTANCE / layout.dbu)
    reach = ties.dup()
    for edge in ties.edges().each():
        reach.insert(pen.minkowski_sum(edge, False))
    return nplus - reach.merged()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
# A violation is one merged marker region between a wide line and a
# neighbour, so a pair of wide lines counts once and not once from each side.
# Each rule counts on its own, so a gap under both the .e and .f spaces counts
# twice.  Shielding is off because the wide part overlaps the metal it is
# taken from, and shielded checks then return nothing between two wide lines.

def spacing_markers(layout, top, gds, wider, run, space):
    dbu = layout.dbu
    metal = shapes(layout, top, gds)
    half = round(wider / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    pairs = wide.separation_check(metal, round(space / dbu), False, db.Metrics.Projection,
                                  None, round(run / dbu) + 1, None, False)
    return pairs.polygons(1).merged()


def metal_present(layout, top):
    return any(not shapes(layout, top, gds).is_empty() for _, _, gds, _, _, _ in SPACING)


# ------------------------------------------------------------------------------
# Netlist match
# ------------------------------------------------------------------------------
# The MOS gate area drawn in the GDS must equal the sum of w * l * m over the
# netlist's MOS devices, so that the figures belong to the circuit simulated
# and not to a stale or foreign GDS.

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpf]?)[a-z]*", text.lower())
    if not match:
        raise RuleError(f"netlist value {text} is not a number")
    scale = 1e6 if match[2] == "meg" else SCALE[match[2]]
    return float(match[1]) * scale


def netlist_gate_area(path, cell):
    try:
        text = open(path).read()
    except OSError as error:
        raise RuleError(f"{path}: can't read the netlist ({error.strerror})")
    text = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text)
    if not body:
        raise RuleError(f"{path}: no subcircuit {cell}")
    area = 0.0
    for line in body[1].splitlines():
        tokens = line.split("$")[0].split()
        if not tokens or tokens[0][0].lower() not in "xm":
            continue
        names = [token for token in tokens if "=" not in token]
        if not MOS_MODEL.match(names[-1].lower()):
            continue
        values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        if "w" not in values or "l" not in values:
            raise RuleError(f"{path}: no w or l on {tokens[0]}")
        area += (spice_number(values["w"]) * spice_number(values["l"])
                 * spice_number(values.get("m", "1")) * 1e12)
    if area == 0:
        raise RuleError(f"{path}: no MOS device in {cell}")
    return area


def check_netlist(layout, top, path):
    drawn = (shapes(layout, top, GATPOLY) & shapes(layout, top, ACTIV)).area() * layout.dbu ** 2
    listed = netlist_gate_area(path, top.name)
    if abs(drawn - listed) > AREA_MATCH * listed:
        raise RuleError(f"MOS gate area {drawn:.3f} um2 in the GDS, {listed:.3f} um2 in {path}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def where(region, dbu, label):
    for number, polygon in enumerate(region.each()):
        if number == MARKERS_SHOWN:
            print(f"{label}: {region.count() - MARKERS_SHOWN} more", file=sys.stderr)
            break
        box = polygon.bbox()
        print(f"{label}: ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Own LU.b and wide-metal spacing measure")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="netlist whose MOS gate area the GDS must match")
    arguments = parser.parse_args()

    try:
        layout, top = load(arguments.gds, arguments.top)
        dbu = layout.dbu
        if arguments.netlist:
            check_netlist(layout, top, arguments.netlist)
        uncovered = lu_uncovered(layout, top)
        if not metal_present(layout, top):
            raise RuleError("no shape on Metal1 to Metal5 or TopMetal2, spacing can't be measured")
        per_layer = {}
        for rule, layer, gds, wider, run, space in SPACING:
            markers = spacing_markers(layout, top, gds, wider, run, space)
            per_layer[layer] = per_layer.get(layer, 0) + markers.count()
            where(markers, dbu, f"{rule} space under {space} um")
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    where(uncovered, dbu, f"LU.b N+ over {TIE_DISTANCE} um from a tie")
    print(f"lu_uncovered_um2 = {uncovered.area() * dbu * dbu:.3f}")
    print(f"spacing_violations = {sum(per_layer.values())}")
    for layer, count in per_layer.items():
        print(f"spacing_{layer.lower()} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
