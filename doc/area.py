#!/usr/bin/env python3
# ==============================================================================
# area.py : area estimate of the macros from their netlists
# ==============================================================================
"""Prints the datasheet's area table: each block's MOS gate, rppd body and
cap_cmim plate area from its netlist, scaled by the drawn core's ratio of
drawn area to gate area, and the macros' totals."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ["conquad_core", "conquad_cmsrc", "conquad_ota", "conquad_bias", "conquad_bias_out", "conquad_iso"]
RESISTOR_FACTOR = 2.0      # heads and spacing around the body
CAPACITOR_FACTOR = 1.3     # plate enclosure and spacing
WIRING_FACTOR = 0.2        # between blocks
SEQUENCER_UM2 = 1500       # 45 kit cells at 60% use
MACROS = {
    "conquad": {"conquad_core": 1, "conquad_cmsrc": 1, "conquad_ota": 1, "conquad_bias": 1,
                "conquad_bias_out": 1, "conquad_iso": 1},
    "conquad_iq": {"conquad_core": 2, "conquad_cmsrc": 2, "conquad_ota": 2, "conquad_bias": 1,
                   "conquad_bias_out": 2, "conquad_iso": 1},
}


class AreaError(Exception):
    pass


def _micron(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise AreaError(f"size {text!r} is not in microns")
    return float(match[1])


def block_areas(text, name):
    """(gate, resistor body, capacitor plate) areas in um2 of subcircuit name in text."""
    match = re.search(rf"(?ms)^\.subckt {name}\b.*?^\.ends {name}\b", text)
    if not match:
        raise AreaError(f"no subcircuit {name}")
    gate = resistor = capacitor = 0.0
    for line in match[0].splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0][0] in "Xx":
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        models = [field for field in fields if "=" not in field]
        model = models[-1]
        if model.startswith("sg13_lv_"):
            gate += _micron(values["w"]) * _micron(values["l"])
        elif model == "rppd":
            resistor += _micron(values["w"]) * _micron(values["l"])
        elif model == "cap_cmim":
            capacitor += _micron(values["w"]) * _micron(values["l"])
    return gate, resistor, capacitor


def estimate(core_drawn_um2):
    areas = {}
    for name in BLOCKS:
        areas[name] = block_areas((ROOT / "spice" / f"{name}.spice").read_text(), name)
    ratio = core_drawn_um2 / areas["conquad_core"][0]
    rows = {}
    for name, (gate, resistor, capacitor) in areas.items():
        drawn = core_drawn_um2 if name == "conquad_core" else (
            ratio * gate + RESISTOR_FACTOR * resistor + CAPACITOR_FACTOR * capacitor)
        rows[name] = (gate, resistor, capacitor, drawn)
    totals = {}
    for macro, counts in MACROS.items():
        blocks = sum(rows[name][3] * count for name, count in counts.items()) + SEQUENCER_UM2
        totals[macro] = blocks * (1 + WIRING_FACTOR)
    return ratio, rows, totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=float, required=True, help="drawn core area in um2 (conquad_core.area_um2)")
    options = parser.parse_args(argv)
    try:
        ratio, rows, totals = estimate(options.core)
    except (AreaError, OSError, KeyError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        return 1
    print(f"drawn to gate area of the core: {ratio:.2f}")
    print("| Block | MOS gate area | rppd body | cap_cmim plates | Estimated area |")
    print("|---|---|---|---|---|")
    for name, (gate, resistor, capacitor, drawn) in rows.items():
        cells = [f"{value:,.0f} µm²" if value else "" for value in (gate, resistor, capacitor)]
        note = " (drawn)" if name == "conquad_core" else ""
        print(f"| {name} | " + " | ".join(cells) + f" | {drawn:,.0f} µm²{note} |")
    for macro, total in totals.items():
        print(f"| {macro}, with the sequencer and {WIRING_FACTOR:.0%} wiring | | | | "
              f"about {total:,.0f} µm² ({total / 1e6:.3f} mm²) |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
