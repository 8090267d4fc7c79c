#!/usr/bin/env python3
# ==============================================================================
# results.py : results tables of a sign-off run for the docs
# ==============================================================================
# Rewrites the tables between '<!-- results NAME FORM [PREFIX] -->' and
# '<!-- end results -->' in the given documents, from the run folder
# build/signoff/NAME of each configuration (report.json, spec/values.csv).
import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["typ", "slow", "fast"]
MARKER = re.compile(r"(<!-- results (\S+) (full|worst|model)(?: (\w+))? -->\n)(.*?)(<!-- end results -->)", re.DOTALL)
STATUS = {"pass": "met", "fail": "missed", "pending": "open, listed"}

# where each row's figure comes from, beyond the core's extraction
SOURCES = {
    "model": "model in Icarus against the analog top, core extracted",
    "logic_bench": "RTL sequencer around the model, Icarus",
    "logic_reset": "RTL and kit-cell netlist, Icarus",
    "flow_violations": "routed sequencer, OpenROAD and KLayout",
    "flow_setup": "routed sequencer, OpenROAD",
    "flow_hold": "routed sequencer, OpenROAD",
    "lu_uncovered": "drawn core GDS, own script",
    "metal_spacing": "drawn core GDS, own script",
}


class ResultsError(Exception):
    pass


def load_rows(config):
    """[[spec]] rows of a configuration and the files that it includes, in order."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    rows = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += load_rows(ROOT / include)
    return rows + data.get("spec", [])


def load_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultsError(f"{path}: no header with row, where and value")
            for record in reader:
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise ResultsError(f"{path}: value {record['value']!r} of {record['row']} is not a number") from None
                values.setdefault(record["row"], []).append((record["where"], value, record.get("netlist", "")))
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    return values


def load_status(path):
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError) as error:
        raise ResultsError(f"{path}: no spec items ({error})") from None
    return {item["name"]: item["status"] for item in items}


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def worst(row, entries):
    """(where, value) of the worst entry against the row's limit."""
    if not entries:
        raise ResultsError(f"{row['name']}: no values")
    if "min" not in row and "max" not in row:
        raise ResultsError(f"{row['name']}: no limit")

    # least distance to either bound, negative where a bound is broken
    def margin(entry):
        return min(entry[1] - row.get("min", -float("inf")), row.get("max", float("inf")) - entry[1])
    return min(entries, key=margin)[:2]


def source(name, entries):
    if name in SOURCES:
        return SOURCES[name]
    if entries and all(entry[2] == "layout" for entry in entries):
        return "extracted core"
    return "transistors, core extracted"


def status_text(row, entries, status):
    """The run's verdict on a row; a stretch row gates nothing and is judged here."""
    if not row.get("stretch"):
        return STATUS.get(status.get(row["name"], ""), "not run")
    if not entries:
        return "stretch, not run"
    value = worst(row, entries)[1]
    met = row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))
    return "stretch, met" if met else "stretch, missed"


def full_table(rows, values, status):
    lines = ["| Row | Limit | typ | slow | fast | Other runs | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            found = [value for where, value, _ in entries if where == corner]
            cells.append(number(found[0]) if found else "")
        others = [entry for entry in entries if entry[0] not in CORNERS]
        if len(others) > 3:
            where, value = worst(row, others)
            other = f"worst of {len(others)}: {number(value)} ({where})"
        else:
            other = ", ".join(f"{number(value)} ({where})" for where, value, _ in others)
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {other} | {row.get('unit', '')} | {source(row['name'], entries)} | "
                     + f"{status_text(row, entries, status)} |")
    return lines


def worst_table(rows, values, status):
    lines = ["| Row | Limit | Worst | Unit | At | Status |", "|---|---|---|---|---|---|"]
    for row in rows:
        entries = values.get(row["name"], [])
        where, value = worst(row, entries) if entries else ("", None)
        lines.append(f"| {row.get('about', row['name'])} | {limit_text(row)} | "
                     + (number(value) if value is not None else "-")
                     + f" | {row.get('unit', '')} | {where} | {status_text(row, entries, status)} |")
    return lines


# model bench figures: printed name, label, unit
MODEL_FIGURES = [
    ("core_gm_ua_per_v2", "core gain, I(SP) - I(SN) over x*y", "uA/V^2"),
    ("c3", "cubic term C3", "1/V^2"),
    ("rf_kohm", "feedback resistor Rf", "kohm"),
    ("cf_pf", "feedback capacitor Cf", "pF"),
    ("ota_gain_db", "OTA open-loop gain", "dB"),
    ("ota_unity_mhz", "OTA unity-gain frequency", "MHz"),
    ("fn_mhz", "response natural frequency FN_MHZ", "MHz"),
    ("zeta", "response damping ZETA", ""),
    ("offset_mv", "nominal offset OFFSET", "mV"),
    ("feedthrough_mv_per_v", "nominal x feedthrough FEEDTHROUGH", "mV/V"),
    ("bias_settle_ns", "bias settling BIAS_SETTLE_NS", "ns"),
    ("vbn_settle_ns", "sink line VBN settling, 1%", "ns"),
    ("rail_trip_v", "rail-good trip RAIL_DETECT_V", "V"),
    ("clear_delay_ns", "clear delay CLEAR_DELAY_NS", "ns"),
    ("model_gain", "model DC conversion gain K(1 + C3 y^2)", "1/V"),
    ("transistor_gain", "transistors' DC conversion gain", "1/V"),
    ("gain_error_pct", "difference, percent of the transistors'", "%"),
    ("model_f3db_mhz", "model -3 dB frequency from y", "MHz"),
    ("transistor_f3db_mhz", "transistors' -3 dB frequency from y", "MHz"),
    ("bandwidth_error_pct", "difference, percent of the transistors'", "%"),
]


def printed_figures(path):
    """name = number lines that a command bench printed."""
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from None
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ResultsError(f"{path}: {name} = {value} is not a number") from None
    return figures


def model_table(runs_spec):
    corners = {corner: printed_figures(runs_spec / "model" / corner / "command.log") for corner in CORNERS}
    lines = ["| Parameter or figure | typ | slow | fast | Unit |", "|---|---|---|---|---|"]
    for name, label, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name not in corners[corner]:
                raise ResultsError(f"model run at {corner} printed no {name}")
            cells.append(number(corners[corner][name]))
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return lines


def select(rows, prefix):
    """The rows whose names begin with prefix, all rows without one."""
    if not prefix:
        return rows
    chosen = [row for row in rows if row["name"].startswith(prefix)]
    if not chosen:
        raise ResultsError(f"no row begins with {prefix!r}")
    return chosen


def tables(runs, name, form, prefix=None):
    if form == "model":
        return model_table(runs / name / "spec")
    rows = select(load_rows(ROOT / "signoff" / f"{name}.toml"), prefix)
    values = load_values(runs / name / "spec" / "values.csv")
    status = load_status(runs / name / "report.json")
    return (full_table if form == "full" else worst_table)(rows, values, status)


def rewrite(text, runs):
    def replace(match):
        lines = tables(runs, match.group(2), match.group(3), match.group(4))
        return match.group(1) + "\n".join(lines) + "\n" + match.group(6)
    new, count = MARKER.subn(replace, text)
    if count == 0:
        raise ResultsError("no results markers")
    return new


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables of a sign-off run")
    parser.add_argument("runs", help="the build/signoff folder of the run")
    parser.add_argument("documents", nargs="+")
    options = parser.parse_args(argv)
    try:
        for document in options.documents:
            path = pathlib.Path(document)
            path.write_text(rewrite(path.read_text(), pathlib.Path(options.runs)))
    except (ResultsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
