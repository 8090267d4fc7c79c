#!/usr/bin/env python3
# ==============================================================================
# characterise.py : model parameters from block runs, agreement
# ==============================================================================
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_wrdata  # noqa: E402

X_FULL_SCALE = 0.15
Y_POINT = 0.075
VSHARE_OUT = 6 / 12
IBIAS_NOMINAL = 10e-6
RAIL_DETECT_V = 0.5
CLEAR_DELAY_NS = 150.0

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


# ------------------------------------------------------------------------------
# Figures from block records
# ------------------------------------------------------------------------------

def odd_fit(y, current):
    """Coefficients g1, g3 of the odd part g1*y + g3*y^3 of a y sweep.

    Even terms (offset, y^2) are fitted alongside and dropped, so a core
    offset does not leak into the gain.
    """
    y, current = np.asarray(y, dtype=float), np.asarray(current, dtype=float)
    if y.shape != current.shape or y.ndim != 1 or len(y) < 5:
        raise MeasureError("a y sweep of at least 5 points is needed")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(current))):
        raise MeasureError("NaN or infinity in the y sweep")
    if y.min() >= 0 or y.max() <= 0:
        raise MeasureError("the y sweep must cross zero")
    basis = np.column_stack([np.ones_like(y), y, y ** 2, y ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return float(coefficients[1]), float(coefficients[3])


def open_loop(f, re_part, im_part):
    """DC gain (first point) and unity-gain frequency of an open-loop AC record."""
    f, re_part, im_part = (np.asarray(part, dtype=float) for part in (f, re_part, im_part))
    if not (f.shape == re_part.shape == im_part.shape) or len(f) < 3:
        raise MeasureError("an AC record of at least 3 points is needed")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    magnitude = np.hypot(re_part, im_part)
    if re_part[0] <= 0:
        raise MeasureError(f"open-loop gain at {f[0]:g} Hz is not positive ({re_part[0]:g}); inputs swapped")
    if magnitude[0] <= 1:
        raise MeasureError(f"open-loop gain {magnitude[0]:g} at {f[0]:g} Hz is not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("open-loop gain never falls below 1")
    index = int(below[0]) - 1
    log_f = np.log10(f)
    log_m = np.log10(magnitude)
    fraction = (0 - log_m[index]) / (log_m[index + 1] - log_m[index])
    unity = 10 ** (log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
    return float(magnitude[0]), float(unity)


def conversion_gain(out_pos, out_neg, x=X_FULL_SCALE, y=Y_POINT):
    """DC conversion gain in 1/V from the outputs at y = +y and y = -y."""
    return (out_pos - out_neg) / (2 * y * x)


def gain_error_pct(model_gain, transistor_gain):
    """Distance of the model's gain from the transistors', percent of theirs."""
    if transistor_gain == 0 or not np.isfinite(transistor_gain) or not np.isfinite(model_gain):
        raise MeasureError(f"no error can be stated from gains {model_gain!r} and {transistor_gain!r}")
    return abs(model_gain - transistor_gain) / abs(transistor_gain) * 100


def parameters(core_g1, core_g3, rf, cf, ota_gain, ota_unity_hz):
    """Model parameters from the block figures.

    The OTA holds the summing nodes with its open-loop gain A, so the current
    difference reaches the output as Rf * A / (1 + A). The output pole is the
    feedback network's, lengthened by the OTA's own unity-gain time constant.
    """
    if rf <= 0 or cf <= 0 or ota_gain <= 1 or ota_unity_hz <= 0 or core_g1 == 0:
        raise MeasureError("block figures out of range: "
                           f"Rf {rf:g}, Cf {cf:g}, A {ota_gain:g}, f1 {ota_unity_hz:g}, g1 {core_g1:g}")
    k = core_g1 / X_FULL_SCALE * rf * ota_gain / (1 + ota_gain)
    return {
        "K": k,
        "C3": core_g3 / core_g1,
        "OFFSET": 0.0,
        "FEEDTHROUGH": 0.0,
        "TAU_NS": (rf * cf + 1 / (2 * np.pi * ota_unity_hz)) * 1e9,
        "VOCM": VSHARE_OUT,
        "IBIAS_NOMINAL": IBIAS_NOMINAL,
        "RAIL_DETECT_V": RAIL_DETECT_V,
        "CLEAR_DELAY_NS": CLEAR_DELAY_NS,
    }


def package(values, corner):
    """The conquad_params package for one corner."""
    units = {"K": "V^-1", "C3": "V^-2", "OFFSET": "V", "TAU_NS": "ns", "IBIAS_NOMINAL": "A", "RAIL_DETECT_V": "V",
             "CLEAR_DELAY_NS": "ns"}
    lines = [
        "// " + "=" * 77,
        "// conquad_params.sv : model parameters at the " + corner + " corner",
        "// " + "=" * 77,
        "// Generated by model/characterise.py from block runs at this corner.",
        "",
        "`timescale 1ns / 1ps",
        "",
        "package conquad_params;",
    ]
    for name, value in values.items():
        unit = units.get(name, "")
        text = f"    localparam real {name:<14} = {value:.6g};"
        lines.append(f"{text:<49}// {unit}".rstrip() if unit else text)
    lines += ["endpackage", ""]
    return "\n".join(lines)


def printed_value(text, name):
    """The last 'name = number' that ngspice or the model printed."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE)
    if not matches:
        raise MeasureError(f"no line '{name} = number' was printed")
    try:
        value = float(matches[-1])
    except ValueError:
        raise MeasureError(f"'{name} = {matches[-1]}' is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(command, folder, log_name):
    # the kit's .spiceinit finds its OSDI files through PDK
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=1800, env=environment)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}; see {folder / log_name}")
    return result.stdout + result.stderr


def ngspice(deck, folder):
    shutil.copy(ROOT / "model" / deck, folder / deck)
    text = run(["ngspice", "-b", deck], folder, deck.replace(".sp", ".log"))
    for line in text.splitlines():
        if re.search(r"\berror\b", line, flags=re.IGNORECASE) and "error(s)" not in line:
            raise MeasureError(f"{deck}: {line.strip()}")
    return text


def prepare(folder):
    """Copies into the run folder what the decks include."""
    pdk = pathlib.Path(os.environ["PDK_ROOT"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if source.resolve() != (folder / name).resolve():
            shutil.copy(source, folder / name)
    shutil.copy(ROOT / "spice" / "conquad_core.spice", folder / "core_schematic.spice")
    for name in ("commonmode.inc", "inputs.inc", "power.inc", "supply.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    shutil.copy(pdk / STDCELLS, folder / "stdcells.spice")
    # ngspice loads the kit's OSDI devices from a .spiceinit in its folder
    shutil.copy(pdk / SPICEINIT, folder / ".spiceinit")


def characterise(folder, corner, vdd):
    prepare(folder)

    ngspice("core.sp", folder)
    core = read_wrdata(folder / "core.dat")
    g1, g3 = odd_fit(core["v-sweep"], core["out"])

    text = ngspice("feedback.sp", folder)
    rf = printed_value(text, "rf")
    cf = printed_value(text, "cf")

    ngspice("ota.sp", folder)
    ota = read_wrdata(folder / "ota.dat")
    gain, unity = open_loop(ota["frequency"], ota["gain_re"], ota["gain_im"])

    values = parameters(g1, g3, rf, cf, gain, unity)
    (folder / "conquad_params.sv").write_text(package(values, corner))

    run(["iverilog", "-g2012", "-o", "model_tb.vvp",
         str(folder / "conquad_params.sv"), str(ROOT / "rtl" / "conquad_seq.sv"),
         str(ROOT / "model" / "conquad.sv"), str(ROOT / "model" / "model_tb.sv")],
        folder, "iverilog.log")
    text = run(["vvp", "-n", "model_tb.vvp", "+mode=gain", f"+vdd={vdd}"], folder, "model_tb.log")
    model_gain = conversion_gain(printed_value(text, "vout_pos"), printed_value(text, "vout_neg"))

    ngspice("macro.sp", folder)
    macro = read_wrdata(folder / "macro.dat")
    sweep, out = macro["v-sweep"], macro["out"]
    if len(out) != 2 or not np.allclose(sorted(sweep), [-Y_POINT, Y_POINT]):
        raise MeasureError(f"macro.dat: expected y at -/+{Y_POINT} V, got {list(sweep)}")
    transistor_gain = conversion_gain(out[np.argmax(sweep)], out[np.argmin(sweep)])

    return {
        "gain_error_pct": gain_error_pct(model_gain, transistor_gain),
        "model_gain": model_gain,
        "transistor_gain": transistor_gain,
        "core_gm_ua_per_v2": g1 / X_FULL_SCALE * 1e6,
        "c3": values["C3"],
        "rf_kohm": rf / 1e3,
        "cf_pf": cf * 1e12,
        "ota_gain_db": 20 * np.log10(gain),
        "ota_unity_mhz": unity / 1e6,
        "tau_ns": values["TAU_NS"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model parameters and agreement at one corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(argv)
    if not options.folder or not options.corner or options.vdd is None:
        print("error: the run folder, corner and vdd must be given (SIGNOFF_DIR, _CORNER, _VDD)", file=sys.stderr)
        return 2
    try:
        figures = characterise(pathlib.Path(options.folder).resolve(), options.corner, options.vdd)
    except (MeasureError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
