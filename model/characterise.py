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
import textwrap
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

from measure import MeasureError, bandwidth, read_wrdata, settle_time  # noqa: E402
from records import read_columns  # noqa: E402

X_FULL_SCALE = 0.15
Y_POINT = 0.075
VSHARE_OUT = 6 / 12
IBIAS_NOMINAL = 10e-6
SPREADS = ROOT / "model" / "spreads.toml"

# Bias outputs whose settling the model waits for, in bias.dat. VBN is left
# out: its line settles for microseconds, and the core's gain moves only
# 0.4% with the sinks 40% short (core.sp at typ, sink bias 0.75 uA).
BIAS_OUTPUTS = ("iota", "icm", "ips", "v(vsref)", "v(vocm)")
BIAS_EN_RISE_S = 100e-9
SETTLE_BAND = 0.01

# model AC sweep, from where the response is within 0.01 dB of DC
MODEL_FSTART_HZ = 100e3
MODEL_FSTOP_HZ = 20e6
MODEL_POINTS = 31

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


# ------------------------------------------------------------------------------
# Figures from block records
# ------------------------------------------------------------------------------

def cubic_fit(sweep, current):
    """Coefficients c0, c1, c2, c3 of a cubic fitted to a sweep through zero."""
    sweep, current = np.asarray(sweep, dtype=float), np.asarray(current, dtype=float)
    if sweep.shape != current.shape or sweep.ndim != 1 or len(sweep) < 5:
        raise MeasureError("a sweep of at least 5 points is needed")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(current))):
        raise MeasureError("NaN or infinity in the sweep")
    if sweep.min() >= 0 or sweep.max() <= 0:
        raise MeasureError("the sweep must cross zero")
    basis = np.column_stack([np.ones_like(sweep), sweep, sweep ** 2, sweep ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return tuple(float(value) for value in coefficients)


def odd_fit(y, current):
    """Coefficients g1, g3 of the odd part g1*y + g3*y^3 of a y sweep.

    Even terms (offset, y^2) are fitted alongside and dropped, so a core
    offset does not leak into the gain.
    """
    _, g1, _, g3 = cubic_fit(y, current)
    return g1, g3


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


def second_order(f, re_part, im_part):
    """Natural frequency (Hz) and damping of the second order that has the
    record's -3 dB frequency and its phase there.

    With u = f3/fn, |H| = 1/sqrt(2) and phase -theta at f3 give
    1 - u^2 = sqrt(2) cos(theta) and 2 zeta u = sqrt(2) sin(theta). The record
    is taken against its first point, which must lie well below f3.
    """
    f3 = bandwidth(f, re_part, im_part)
    f, re_part, im_part = (np.asarray(part, dtype=float) for part in (f, re_part, im_part))
    response = (re_part + 1j * im_part) / (re_part[0] + 1j * im_part[0])
    phase = np.unwrap(np.angle(response))
    theta = -float(np.interp(np.log10(f3), np.log10(f), phase))
    if not np.pi / 4 < theta < np.pi:
        raise MeasureError(f"phase {-np.degrees(theta):.1f} deg at the -3 dB frequency {f3:g} Hz "
                           "lies outside -45 to -180 deg, where no second order fits")
    u = np.sqrt(1 - np.sqrt(2) * np.cos(theta))
    return float(f3 / u), float(np.sqrt(2) * np.sin(theta) / (2 * u))


def second_order_f3db(fn, zeta):
    """-3 dB frequency of a second order of natural frequency fn and damping zeta."""
    if fn <= 0 or zeta <= 0:
        raise MeasureError(f"natural frequency {fn:g} and damping {zeta:g} must be positive")
    a = 1 - 2 * zeta ** 2
    return float(fn * np.sqrt(a + np.sqrt(a ** 2 + 1)))


def latest_settling(t, columns, t0, band=SETTLE_BAND):
    """(name, seconds) of the column that settles last after t0 within band of its final value."""
    if not columns:
        raise MeasureError("no outputs to settle")
    times = {name: settle_time(t, values, t0, band) for name, values in columns.items()}
    name = max(times, key=times.get)
    return name, times[name]


def _crossings(x, v, rising):
    """x at each crossing of v through zero in the given sense."""
    x, v = np.asarray(x, dtype=float), np.asarray(v, dtype=float)
    if x.shape != v.shape or x.ndim != 1 or len(x) < 3:
        raise MeasureError("a record of at least 3 points is needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinity in the record")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the scale column is not increasing")
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    return [float(x[i] - v[i] * (x[i + 1] - x[i]) / (v[i + 1] - v[i])) for i in index]


def trip_voltage(vdd, clear):
    """Supply at the last rise of the clear (CLRB less half the supply) through zero.

    The clear must stay high from there to the end of the sweep.
    """
    rises = _crossings(vdd, clear, rising=True)
    if not rises:
        raise MeasureError("the clear never rises over the supply sweep")
    if np.asarray(clear, dtype=float)[-1] <= 0:
        raise MeasureError("the clear is low at the top of the supply sweep")
    return rises[-1]


def clear_delay(t, pd, clear):
    """Seconds from PD's first fall to the clear's first rise after it, both against half the supply."""
    falls = _crossings(t, pd, rising=False)
    if not falls:
        raise MeasureError("PD never falls")
    rises = [time for time in _crossings(t, clear, rising=True) if time > falls[0]]
    if not rises:
        raise MeasureError("the clear never rises after PD falls")
    return rises[0] - falls[0]


def conversion_gain(out_pos, out_neg, x=X_FULL_SCALE, y=Y_POINT):
    """DC conversion gain in 1/V from the outputs at y = +y and y = -y."""
    return (out_pos - out_neg) / (2 * y * x)


def error_pct(model_value, transistor_value):
    """Distance of the model's figure from the transistors', percent of theirs."""
    if transistor_value == 0 or not np.isfinite(transistor_value) or not np.isfinite(model_value):
        raise MeasureError(f"no error can be stated from {model_value!r} and {transistor_value!r}")
    return abs(model_value - transistor_value) / abs(transistor_value) * 100


gain_error_pct = error_pct


def transimpedance(rf, ota_gain):
    """Output volts per ampere of core current: Rf * A / (1 + A)."""
    return rf * ota_gain / (1 + ota_gain)


def parameters(core, rf, ota_gain, response, bias_settle_s, trip_v, clear_delay_s, spreads):
    """Model parameters from the block figures.

    core holds the y sweep's c0, g1, g3 and the x sweep's slope gx, in amperes.
    The OTA holds the summing nodes with its open-loop gain A, so core current
    reaches the output as Rf * A / (1 + A). OFFSET is the y sweep's constant
    term at full-scale x less the feedthrough there. response is the closed
    loop's natural frequency (Hz) and damping.
    """
    fn, zeta = response
    if rf <= 0 or ota_gain <= 1 or core["g1"] == 0 or fn <= 0 or zeta <= 0:
        raise MeasureError("block figures out of range: "
                           f"Rf {rf:g}, A {ota_gain:g}, g1 {core['g1']:g}, fn {fn:g}, zeta {zeta:g}")
    if bias_settle_s <= 0 or trip_v <= 0 or clear_delay_s <= 0:
        raise MeasureError(f"bias settling {bias_settle_s:g} s, trip {trip_v:g} V and "
                           f"clear delay {clear_delay_s:g} s must be positive")
    gain = transimpedance(rf, ota_gain)
    return {
        "K": core["g1"] / X_FULL_SCALE * gain,
        "C3": core["g3"] / core["g1"],
        "OFFSET": (core["c0"] - core["gx"] * X_FULL_SCALE) * gain,
        "FEEDTHROUGH": core["gx"] * gain,
        "OFFSET_SIGMA": spreads["offset_sigma_v"],
        "FEEDTHROUGH_SIGMA": spreads["feedthrough_sigma"],
        "FN_MHZ": fn / 1e6,
        "ZETA": zeta,
        "VOCM": VSHARE_OUT,
        "IBIAS_NOMINAL": IBIAS_NOMINAL,
        "BIAS_SETTLE_NS": bias_settle_s * 1e9,
        "RAIL_DETECT_V": trip_v,
        "CLEAR_DELAY_NS": clear_delay_s * 1e9,
    }


def read_spreads(path=SPREADS):
    """Offset and feedthrough spreads with their run, as model/spreads.py writes them."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}; run make model-spreads") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    spreads = {}
    for name in ("offset_sigma_v", "feedthrough_sigma", "samples"):
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: {name} must be a positive number, not {value!r}")
        spreads[name] = float(value)
    for name in ("corner", "run"):
        if not isinstance(data.get(name), str) or not data[name].strip():
            raise MeasureError(f"{path}: {name} must be a text")
        spreads[name] = data[name]
    return spreads


def package(values, corner, spreads):
    """The conquad_params package for one corner."""
    units = {"K": "V^-1", "C3": "V^-2", "OFFSET": "V", "FEEDTHROUGH": "V/V", "OFFSET_SIGMA": "V",
             "FEEDTHROUGH_SIGMA": "V/V", "FN_MHZ": "MHz", "IBIAS_NOMINAL": "A", "BIAS_SETTLE_NS": "ns",
             "RAIL_DETECT_V": "V", "CLEAR_DELAY_NS": "ns"}
    note = (f"Generated by model/characterise.py from block runs at this corner. OFFSET_SIGMA and "
            f"FEEDTHROUGH_SIGMA come from model/spreads.toml, {spreads['samples']:.0f} mismatch samples of "
            f"the macro at {spreads['corner']} ({spreads['run']}).")
    lines = [
        "// " + "=" * 77,
        "// conquad_params.sv : model parameters at the " + corner + " corner",
        "// " + "=" * 77,
        *("// " + line for line in textwrap.wrap(note, 77)),
        "",
        "`timescale 1ns / 1ps",
        "",
        "package conquad_params;",
    ]
    for name, value in values.items():
        unit = units.get(name, "")
        text = f"    localparam real {name:<17} = {value:.6g};"
        lines.append(f"{text:<54}// {unit}" if unit else text)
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
    shutil.copy(ROOT / "rtl" / "conquad_seq_cells.spice", folder / "conquad_seq_cells.spice")
    for name in ("commonmode.inc", "inputs.inc", "power.inc", "supply.inc"):
        shutil.copy(ROOT / "benches" / name, folder / name)
    shutil.copy(pdk / STDCELLS, folder / "stdcells.spice")
    # ngspice loads the kit's OSDI devices from a .spiceinit in its folder
    shutil.copy(pdk / SPICEINIT, folder / ".spiceinit")


def characterise(folder, corner, vdd):
    prepare(folder)
    spreads = read_spreads()

    ngspice("core.sp", folder)
    record = read_wrdata(folder / "core.dat")
    c0, g1, _, g3 = cubic_fit(record["v-sweep"], record["out"])
    record = read_wrdata(folder / "core_x.dat")
    _, gx, _, _ = cubic_fit(record["v-sweep"], record["out"])
    core = {"c0": c0, "g1": g1, "g3": g3, "gx": gx}

    text = ngspice("feedback.sp", folder)
    rf = printed_value(text, "rf")
    cf = printed_value(text, "cf")

    ngspice("ota.sp", folder)
    record = read_wrdata(folder / "ota.dat")
    gain, unity = open_loop(record["frequency"], record["gain_re"], record["gain_im"])

    ngspice("loop.sp", folder)
    record = read_wrdata(folder / "loop.dat")
    loop_f3db = bandwidth(record["frequency"], record["re"], record["im"])
    response = second_order(record["frequency"], record["re"], record["im"])

    ngspice("bias.sp", folder)
    record = read_wrdata(folder / "bias.dat")
    _, bias_settle = latest_settling(record["time"], {name: record[name] for name in BIAS_OUTPUTS},
                                     BIAS_EN_RISE_S)
    vbn_settle = settle_time(record["time"], record["v(vbn)"], BIAS_EN_RISE_S, SETTLE_BAND)

    ngspice("iso_trip.sp", folder)
    record = read_wrdata(folder / "iso_trip.dat")
    trip = trip_voltage(record["v-sweep"], record["clear"])
    ngspice("iso_clear.sp", folder)
    record = read_wrdata(folder / "iso_clear.dat")
    delay = clear_delay(record["time"], record["pd"], record["clear"])

    values = parameters(core, rf, gain, response, bias_settle, trip, delay, spreads)
    (folder / "conquad_params.sv").write_text(package(values, corner, spreads))

    run(["iverilog", "-g2012", "-o", "model_tb.vvp",
         str(folder / "conquad_params.sv"), str(ROOT / "rtl" / "conquad_seq.sv"),
         str(ROOT / "model" / "conquad.sv"), str(ROOT / "model" / "model_tb.sv")],
        folder, "iverilog.log")
    text = run(["vvp", "-n", "model_tb.vvp", "+mode=gain", f"+vdd={vdd}"], folder, "model_tb.log")
    model_gain = conversion_gain(printed_value(text, "vout_pos"), printed_value(text, "vout_neg"))
    text = run(["vvp", "-n", "model_tb.vvp", "+mode=ac", f"+vdd={vdd}", f"+fstart_hz={MODEL_FSTART_HZ}",
                f"+fstop_hz={MODEL_FSTOP_HZ}", f"+points={MODEL_POINTS}"], folder, "model_ac.log")
    f, re_part, im_part = read_columns(text, ["frequency", "re", "im"])
    model_f3db = bandwidth(f, re_part, im_part)

    ngspice("macro.sp", folder)
    record = read_wrdata(folder / "macro.dat")
    sweep, out = record["v-sweep"], record["out"]
    if len(out) != 2 or not np.allclose(sorted(sweep), [-Y_POINT, Y_POINT]):
        raise MeasureError(f"macro.dat: expected y at -/+{Y_POINT} V, got {list(sweep)}")
    transistor_gain = conversion_gain(out[np.argmax(sweep)], out[np.argmin(sweep)])
    record = read_wrdata(folder / "macro_ac.dat")
    transistor_f3db = bandwidth(record["frequency"], record["re"], record["im"])

    return {
        "gain_error_pct": error_pct(model_gain, transistor_gain),
        "model_gain": model_gain,
        "transistor_gain": transistor_gain,
        "bandwidth_error_pct": error_pct(model_f3db, transistor_f3db),
        "model_f3db_mhz": model_f3db / 1e6,
        "transistor_f3db_mhz": transistor_f3db / 1e6,
        "loop_f3db_mhz": loop_f3db / 1e6,
        "fn_mhz": values["FN_MHZ"],
        "zeta": values["ZETA"],
        "offset_mv": values["OFFSET"] * 1e3,
        "feedthrough_mv_per_v": values["FEEDTHROUGH"] * 1e3,
        "core_gm_ua_per_v2": g1 / X_FULL_SCALE * 1e6,
        "c3": values["C3"],
        "rf_kohm": rf / 1e3,
        "cf_pf": cf * 1e12,
        "ota_gain_db": 20 * np.log10(gain),
        "ota_unity_mhz": unity / 1e6,
        "bias_settle_ns": values["BIAS_SETTLE_NS"],
        "vbn_settle_ns": vbn_settle * 1e9,
        "rail_trip_v": trip,
        "clear_delay_ns": values["CLEAR_DELAY_NS"],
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
