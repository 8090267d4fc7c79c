#!/usr/bin/env python3
# ==============================================================================
# integration.py : integrator records through signoff sim
# ==============================================================================
import argparse
import csv
import io
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, worst  # noqa: E402

CONFIG = "benches/integration.toml"
RUNS = Path("build/integration")
JOBS = 2

# input common-mode range
RANGE_VDD = 1.08
RANGE_CORNERS = ["slow", "fast"]
RANGE_STEP = 0.025
RANGE_STEPS_BELOW = {"x": 14, "y": 10}
PIN_SWING = 0.075
MAX_ERROR_PCT = 1.0
MIN_MARGIN_MV = 30.0
GROUPS = {"follower": "followers", "sink": "sinks", "triode": "triode devices", "source": "PMOS sources",
          "vsloop": "VS-loop pairs", "ota": "OTA input pair"}

# output load
LOAD_CORNERS = ["typ", "slow", "fast"]
LOAD_GRID_PF = [0.5, 1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 30]
LOAD_BISECTIONS = 5
BENCH_LOAD_PF = 2.0
MIN_CM_OUT_PM = 45.0

# rejection, temperature, offset
REJECTION_SAMPLES = 10
RIPPLES = [("psrr", "VDD"), ("cmrr_y", "y common mode"), ("cmrr_x", "x common mode")]
FREQUENCIES = [("1k", "1 kHz"), ("100k", "100 kHz")]
TEMPERATURES = [-40, 0, 27, 55, 85]
OFFSET_CORNERS = ["typ", "slow", "fast"]
OFFSET_SAMPLES = 40


class RecordError(Exception):
    """A figure that a run did not give, or a result from which no item can be decided."""


# ------------------------------------------------------------------------------
# signoff's records
# ------------------------------------------------------------------------------

def parse_values(text, source="values.csv"):
    """{(row, where): value} of the spec/values.csv that signoff sim writes."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise RecordError(f"{source}: no header with row, where and value")
    values = {}
    for number, line in enumerate(reader, start=2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise RecordError(f"{source}:{number}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{source}:{number}: value {line['value']!r} is not finite")
        key = (line["row"], line["where"])
        if not key[0] or not key[1]:
            raise RecordError(f"{source}:{number}: no row or no where")
        if key in values:
            raise RecordError(f"{source}:{number}: {key[0]} at {key[1]} appears twice")
        values[key] = value
    return values


def parse_where(where):
    """(corner, {condition: value}, sample or None) of a where such as 'fast vdd=1.08 xcm=0.8 sample 3'."""
    tokens = where.split()
    if not tokens:
        raise RecordError("empty where")
    corner, conditions, sample = tokens[0], {}, None
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample":
            if not rest or not rest[0].isdigit() or sample is not None:
                raise RecordError(f"unreadable sample in {where!r}")
            sample = int(rest.pop(0))
            continue
        name, equals, text = token.partition("=")
        if not equals or not name:
            raise RecordError(f"unreadable condition {token!r} in {where!r}")
        try:
            conditions[name] = float(text)
        except ValueError:
            raise RecordError(f"condition {token!r} in {where!r} is not a number") from None
    return corner, conditions, sample


def same_conditions(first, second):
    return set(first) == set(second) and all(math.isclose(first[name], second[name], rel_tol=1e-9, abs_tol=1e-18)
                                             for name in first)


def format_where(corner, conditions, sample=None):
    text = corner + "".join(f" {name}={value:g}" for name, value in conditions.items())
    return text + (f" sample {sample}" if sample is not None else "")


def failure_reason(text, bench, where):
    """What signoff printed for one run that gave no value."""
    prefix = f"{bench} {where}: "
    for line in text.splitlines():
        if line.startswith(prefix):
            return line[len(prefix):]
    for line in text.splitlines():
        if line.startswith("SIGNOFF"):
            return line
    return "signoff printed nothing for this run"


@dataclass
class Run:
    """One signoff sim call and the values it recorded."""
    command: list
    label: str
    bench: str
    text: str
    values: dict

    def value(self, row, corner, conditions=None, sample=None):
        wanted = dict(conditions or {})
        for (name, where), value in self.values.items():
            if name != row:
                continue
            found_corner, found_conditions, found_sample = parse_where(where)
            if found_corner == corner and found_sample == sample and same_conditions(found_conditions, wanted):
                return value
        where = format_where(corner, wanted, sample)
        raise RecordError(f"no {row} at {where} in run {self.label}: {failure_reason(self.text, self.bench, where)}")

    def samples(self, row, corner, count):
        return [self.value(row, corner, sample=index) for index in range(1, count + 1)]

    def shown(self):
        return " ".join(self.command)


def simulate(bench, corner, label, conditions=None, samples=None):
    """Runs signoff sim into a folder of its own and reads its values.csv.

    signoff sim exits 1 where a locked row misses its limit under the
    record's conditions, so the exit status is not used; a run that gave no
    value is found when its value is asked for.
    """
    out = RUNS / label
    shutil.rmtree(ROOT / out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(JOBS), "--out", str(out)]
    for name, levels in (conditions or {}).items():
        command += ["--at", f"{name}={','.join(levels)}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    print("integration.py:", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / RUNS / f"{label}.log").write_text(text)
    path = ROOT / out / "spec" / "values.csv"
    values = parse_values(path.read_text(), path.relative_to(ROOT)) if path.exists() else {}
    return Run(command, label, bench, text, values)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def common_modes(path):
    """{'x': xcm, 'y': ycm} from the .param line of benches/commonmode.inc."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name.lower()] = text
    levels = {}
    for name in ("x", "y"):
        try:
            levels[name] = float(found[f"{name}cm"])
        except (KeyError, ValueError):
            raise RecordError(f"{path}: no numeric {name}cm parameter") from None
    return levels


def range_grid(nominal, below, step, vdd, swing):
    """Common modes from below steps under nominal up to the last at which a pin stays within vdd."""
    if below < 1 or step <= 0:
        raise RecordError("the sweep needs a step and at least one level below nominal")
    if nominal + swing > vdd:
        raise RecordError(f"nominal {nominal:g} V puts a pin above the {vdd:g} V supply")
    levels = [round(nominal + index * step, 6) for index in range(-below, 0)]
    index = 0
    while nominal + index * step + swing <= vdd + 1e-9:
        levels.append(round(nominal + index * step, 6))
        index += 1
    return levels, below


def in_range(error_pct, margin_mv):
    return error_pct <= MAX_ERROR_PCT and margin_mv >= MIN_MARGIN_MV


def common_mode_range(passes, nominal):
    """(first, last) index of the run of passing steps that holds the nominal step."""
    if not 0 <= nominal < len(passes):
        raise RecordError("nominal step outside the sweep")
    if not passes[nominal]:
        raise RecordError("the nominal common mode itself fails")
    first = last = nominal
    while first > 0 and passes[first - 1]:
        first -= 1
    while last < len(passes) - 1 and passes[last + 1]:
        last += 1
    return first, last


def least_group(groups, margin_mv):
    """(group, value) of the least group margin, which must be the least margin overall."""
    name, value = worst(groups, "least")
    if abs(value - margin_mv) > 1e-3 * max(1.0, abs(margin_mv)):
        raise RecordError(f"least group margin {value:g} mV differs from the least margin {margin_mv:g} mV")
    return name, value


def failed_checks(step):
    """Words for what a step outside the range misses."""
    parts = []
    if step["error"] > MAX_ERROR_PCT:
        parts.append(f"linearity {step['error']:.2f} %")
    if step["margin"] < MIN_MARGIN_MV:
        parts.append(f"{GROUPS[step['group']]} {step['margin']:.1f} mV")
    return " and ".join(parts)


def load_bracket(loads, margins, limit):
    """(index of the largest passing load, index of the first failing one) over ascending loads."""
    if len(loads) != len(margins) or len(loads) < 2:
        raise RecordError("loads and margins differ in length or are fewer than two")
    if any(second <= first for first, second in zip(loads, loads[1:])):
        raise RecordError("loads are not ascending")
    passes = [margin >= limit for margin in margins]
    if not passes[0]:
        raise RecordError(f"{margins[0]:.1f} deg, below {limit:g} deg, already at {loads[0]:g} pF")
    if all(passes):
        raise RecordError(f"the margin holds up to the largest load tried, {loads[-1]:g} pF")
    fail = passes.index(False)
    if any(passes[fail:]):
        raise RecordError(f"the margin fails at {loads[fail]:g} pF and holds again at a larger load")
    return fail - 1, fail


def spread(values):
    """(mean, sample sigma, index of the largest magnitude, its signed value)."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} values, at least two needed for a spread")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    index, _ = worst({position: abs(value) for position, value in enumerate(values)}, "greatest")
    return mean, sigma, index, values[index]


# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------

@dataclass
class Section:
    title: str
    intro: str
    lines: list = field(default_factory=list)
    runs: list = field(default_factory=list)
    undecided: list = field(default_factory=list)
    summary: dict = field(default_factory=dict)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def item_range():
    section = Section("Input common-mode range",
                      "Each input's common mode is stepped by 25 mV with the other at its nominal level, x at full "
                      f"scale and y swept over +/-150 mV, at VDD = {RANGE_VDD:g} V. A step is in range where the "
                      f"linearity error is at most {MAX_ERROR_PCT:g} % and every saturation margin at least "
                      f"{MIN_MARGIN_MV:g} mV. The range is the run of such steps around the nominal level, and "
                      "the sweep ends where a pin would pass the supply at full scale.")
    nominals = common_modes(ROOT / "benches" / "commonmode.inc")
    summary, details = [], []
    for name in ("x", "y"):
        levels, nominal = range_grid(nominals[name], RANGE_STEPS_BELOW[name], RANGE_STEP, RANGE_VDD, PIN_SWING)
        for corner in RANGE_CORNERS:
            label = f"range_{name}_{corner}"
            try:
                run = simulate("inrange", corner, label,
                               {"vdd": [f"{RANGE_VDD:g}"], f"{name}cm": [f"{level:.3f}" for level in levels]})
                section.runs.append(run.shown())
                steps = []
                for level in levels:
                    at = {"vdd": RANGE_VDD, f"{name}cm": level}
                    groups = {group: run.value(f"range_{group}", corner, at) for group in GROUPS}
                    step = {"level": level, "error": run.value("range_error", corner, at),
                            "fullscale": run.value("range_fullscale", corner, at),
                            "margin": run.value("range_margin", corner, at)}
                    step["group"], _ = least_group(groups, step["margin"])
                    step["pass"] = in_range(step["error"], step["margin"])
                    steps.append(step)
                first, last = common_mode_range([step["pass"] for step in steps], nominal)
                if first == 0:
                    raise RecordError(f"in range down to the lowest step, {levels[0]:.3f} V; extend the sweep")
                inside = steps[first:last + 1]
                low_edge = (f"{GROUPS[steps[first]['group']]} {steps[first]['margin']:.1f} mV; "
                            f"{failed_checks(steps[first - 1])} at {levels[first - 1]:.3f} V")
                if last == len(steps) - 1:
                    high_edge = f"end of sweep, positive pin at {levels[last] + PIN_SWING:.3f} V"
                else:
                    high_edge = (f"{GROUPS[steps[last]['group']]} {steps[last]['margin']:.1f} mV; "
                                 f"{failed_checks(steps[last + 1])} at {levels[last + 1]:.3f} V")
                fullscale = [step["fullscale"] for step in inside]
                summary.append([name, f"{corner}, {RANGE_VDD:g} V", f"{levels[first]:.3f} V", f"{levels[last]:.3f} V",
                                f"{min(fullscale):.0f} to {max(fullscale):.0f} mV", low_edge, high_edge])
                section.summary[(name, corner)] = (levels[first], levels[last])
                details.append((name, corner, steps, first, last))
            except (RecordError, MeasureError) as error:
                section.undecided.append(f"{name} at {corner}: {error}")
                summary.append([name, f"{corner}, {RANGE_VDD:g} V", "not decided", "", "", str(error), ""])

    section.lines += ["The table below gives the range of each input at each corner, the full scale over it, and "
                      "at each edge the least figure inside the range and what the next step misses.", ""]
    section.lines += table(["Input", "Corner", "From", "To", "Full scale", "Lower edge", "Upper edge"], summary)
    for name, corner, steps, first, last in details:
        section.lines += ["", f"The steps of {name} at {corner} are listed below.", ""]
        rows = [[f"{step['level']:.3f}", f"{step['error']:.3f}", f"{step['fullscale']:.1f}", f"{step['margin']:.1f}",
                 GROUPS[step["group"]], "yes" if first <= index <= last else "no"]
                for index, step in enumerate(steps)]
        section.lines += table([f"{name} common mode (V)", "Linearity (%)", "Full scale (mV)", "Least margin (mV)",
                                "Least margin in", "In range"], rows)
    return section


def item_load():
    section = Section("Output load",
                      "The output load, the same on each output, is raised from the benches' 2 pF until the "
                      f"output common-mode loop's phase margin falls below {MIN_CM_OUT_PM:g} degrees. A grid of "
                      f"{len(LOAD_GRID_PF)} loads brackets the limit, and {LOAD_BISECTIONS} bisections narrow it. "
                      "The stability bench gives all three loops' margins at each load.")
    rows = []
    for corner in LOAD_CORNERS:
        try:
            figures = {}

            def measure_loads(loads, label):
                run = simulate("stability", corner, label, {"cload": [f"{load:.6g}e-12" for load in loads]})
                section.runs.append(run.shown())
                for load in loads:
                    at = {"cload": load * 1e-12}
                    figures[load] = {loop: run.value(f"load_{loop}_pm", corner, at) for loop in ("cm_out", "diff", "cm_in")}

            measure_loads(LOAD_GRID_PF, f"load_{corner}_grid")
            low, high = load_bracket(LOAD_GRID_PF, [figures[load]["cm_out"] for load in LOAD_GRID_PF], MIN_CM_OUT_PM)
            low, high = LOAD_GRID_PF[low], LOAD_GRID_PF[high]
            for step in range(LOAD_BISECTIONS):
                middle = round((low + high) / 2, 4)
                measure_loads([middle], f"load_{corner}_bisection{step + 1}")
                if figures[middle]["cm_out"] >= MIN_CM_OUT_PM:
                    low = middle
                else:
                    high = middle
            if BENCH_LOAD_PF not in figures:
                raise RecordError(f"no run at the benches' {BENCH_LOAD_PF:g} pF")
            bench, chosen, over = figures[BENCH_LOAD_PF], figures[low], figures[high]
            rows.append([corner, f"{bench['cm_out']:.1f} / {bench['diff']:.1f}", f"{low:.2f} pF",
                         f"{chosen['cm_out']:.2f}", f"{chosen['diff']:.1f}", f"{chosen['cm_in']:.1f}",
                         f"{over['cm_out']:.2f} at {high:.2f} pF"])
            section.summary[corner] = low
        except (RecordError, MeasureError) as error:
            section.undecided.append(f"{corner}: {error}")
            rows.append([corner, "", "not decided", "", "", "", str(error)])
    section.lines += ["The table below gives, at each corner, the largest load tried that keeps the output "
                      "common-mode loop at 45 degrees or more, with every loop's margin at that load.", ""]
    section.lines += table(["Corner", "CM out / diff at 2 pF (deg)", "Largest load", "CM out (deg)", "Diff (deg)",
                            "CM in (deg)", "Next load tried"], rows)
    return section


def item_rejection():
    section = Section("Supply and common-mode rejection",
                      "Each figure is the differential gain from y with x at full scale over the differential "
                      "output per volt of ripple, in dB, at typical with y at zero. The ripple is on VDD, on both y "
                      "pins together or on both x pins together, one at a time. The nominal netlist is symmetric, so "
                      f"the worst of {REJECTION_SAMPLES} fixed-seed mismatch samples is given beside it.")
    run = simulate("rejection", "typ", "rejection_typ", samples=REJECTION_SAMPLES)
    section.runs.append(run.shown())
    rows = []
    for ripple, words in RIPPLES:
        row = [words]
        for suffix, _ in FREQUENCIES:
            try:
                nominal = run.value(f"{ripple}_{suffix}", "typ")
                values = run.samples(f"{ripple}_{suffix}_sample", "typ", REJECTION_SAMPLES)
                index, least = worst({number + 1: value for number, value in enumerate(values)}, "least")
                row += [f"{nominal:.1f}", f"{least:.1f} (sample {index})"]
                section.summary[(ripple, suffix)] = (nominal, least)
            except (RecordError, MeasureError) as error:
                section.undecided.append(f"{words} at {suffix}Hz: {error}")
                row += ["not decided", str(error)]
        rows.append(row)
    header = ["Ripple on"]
    for _, words in FREQUENCIES:
        header += [f"{words}, nominal (dB)", f"{words}, worst of {REJECTION_SAMPLES} (dB)"]
    section.lines += ["The rejection of each ripple is given below.", ""] + table(header, rows)
    return section


def item_temperature():
    section = Section("Full scale against temperature",
                      "The best-fit full scale of the linearity bench, the output at x = y = +150 mV, is given at "
                      "the typical process and 1.2 V over temperature.")
    run = simulate("inrange", "typ", "temperature_typ", {"temp": [f"{temp:g}" for temp in TEMPERATURES]})
    section.runs.append(run.shown())
    try:
        figures = {temp: (run.value("range_fullscale", "typ", {"temp": temp}),
                          run.value("range_error", "typ", {"temp": temp})) for temp in TEMPERATURES}
        if 27 not in figures:
            raise RecordError("no run at 27 C to refer to")
        reference = figures[27][0]
        rows = [[f"{temp:g}", f"{fullscale:.1f}", f"{(fullscale / reference - 1) * 100:+.1f}", f"{error:.3f}"]
                for temp, (fullscale, error) in figures.items()]
        section.summary = {temp: value[0] for temp, value in figures.items()}
        section.lines += ["The full scale and linearity at each temperature are listed below.", ""]
        section.lines += table(["Temperature (C)", "Full scale (mV)", "Against 27 C (%)", "Linearity (%)"], rows)
    except (RecordError, MeasureError) as error:
        section.undecided.append(str(error))
    return section


def item_offset():
    section = Section("Offset",
                      "The untrimmed differential output offset at x = y = 0 is given for the nominal netlist and "
                      f"over {OFFSET_SAMPLES} fixed-seed mismatch samples at each corner. Sigma is the sample "
                      "standard deviation, and the worst sample is the one of largest magnitude.")
    rows = []
    for corner in OFFSET_CORNERS:
        try:
            run = simulate("offset", corner, f"offset_{corner}", samples=OFFSET_SAMPLES)
            section.runs.append(run.shown())
            nominal = run.value("offset_nominal", corner)
            mean, sigma, index, largest = spread(run.samples("offset_sample", corner, OFFSET_SAMPLES))
            rows.append([corner, f"{nominal * 1e3:.2g}", f"{mean:.2f}", f"{sigma:.2f}",
                         f"{largest:+.2f} (sample {index + 1})"])
            section.summary[corner] = (nominal, mean, sigma, largest)
        except (RecordError, MeasureError) as error:
            section.undecided.append(f"{corner}: {error}")
            rows.append([corner, "not decided", str(error), "", ""])
    section.lines += ["The offsets at each corner are listed below.", ""]
    section.lines += table(["Corner", "Nominal (uV)", f"Mean of {OFFSET_SAMPLES} (mV)", "Sigma (mV)", "Worst (mV)"],
                           rows)
    return section


def item_powerdown():
    section = Section("Output state in power-down",
                      "PD is held high at the fast corner with the 2 pF loads, CLK running for 50 cycles and then "
                      "stopped, and x and y at +150 mV. The OTA's PMOS sit on its headed rail VDDO, so no device "
                      "drives the outputs. Each level is the average from 6 us to 10 us. A 100 nA test current then "
                      "steps into each output in turn, and its step over the test current is that output's "
                      "resistance to its resting level.")
    run = simulate("pdoutput", "fast", "powerdown_fast")
    section.runs.append(run.shown())
    try:
        nodes = [("OUTP", "outp", True), ("OUTN", "outn", True), ("SP, summing node", "sp", False),
                 ("SN, summing node", "sn", False), ("VDDO, the OTA's headed rail", "vddo", False)]
        rows = []
        for words, node, output in nodes:
            level = run.value(f"pd_{node}_level", "fast")
            resistance = f"{run.value(f'pd_{node}_kohm', 'fast'):.1f}" if output else ""
            rows.append([words, f"{level:.2f}", resistance])
            section.summary[node] = level
        section.lines += ["The resting levels and the outputs' resistances are listed below.", ""]
        section.lines += table(["Node", "Level (mV)", "Resistance (kohm)"], rows)
    except (RecordError, MeasureError) as error:
        section.undecided.append(str(error))
    return section


ITEMS = {"range": item_range, "load": item_load, "rejection": item_rejection, "temperature": item_temperature,
         "offset": item_offset, "powerdown": item_powerdown}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def commit_state():
    """Short commit and the files that differ from it, leaving doc/ out."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc"], cwd=ROOT, capture_output=True,
                            text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise RecordError(f"git: {(head.stderr + status.stderr).strip()}")
    return head.stdout.strip(), [line[3:] for line in status.stdout.splitlines() if line.strip()]


def render_record(banner, title, intro, sections, commit, changed, minutes):
    """Markdown of a record: its runs section, then each item's section with its commands."""
    where = f"commit {commit}"
    if changed:
        where += " with uncommitted changes to " + ", ".join(changed)
    undecided = [section.title for section in sections if section.undecided]
    rule = "<!-- ============================================================================== -->"
    lines = [rule, f"<!-- {banner} -->", rule, "", f"# {title}", "", "## 1. Runs", "", intro, "",
             f"This record comes from the run on {where}, which took {minutes:.1f} minutes. "
             + ("Every item is decided." if not undecided else "Not decided: " + ", ".join(undecided) + "."), ""]
    for number, section in enumerate(sections, start=2):
        lines += [f"## {number}. {section.title}", "", section.intro, ""]
        if section.lines:
            lines += section.lines + [""]
        for reason in section.undecided:
            lines += [f"Not decided: {reason}", ""]
        if section.runs:
            lines += [f"Runs on {commit}:", ""] + [f"    {command}" for command in section.runs] + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def render(sections, commit, changed, minutes):
    intro = ("`make integration` (benches/integration.py) writes this record. It runs the benches of "
             "benches/integration.toml with `signoff sim`, two simulations at a time, and reads each figure from "
             "the run's spec/values.csv. The core is the extracted layout in every run, and the other blocks are "
             "schematics with estimated wire loads. Each section lists its `signoff sim` commands.")
    return render_record("integration.md : integrator records, generated by make integration",
                         "CONQUAD integrator records", intro, sections, commit, changed, minutes)


def run_items(names, items):
    """Sections of the named items; an item that fails becomes a section not decided."""
    sections = []
    for name in names:
        try:
            sections.append(items[name]())
        except (RecordError, MeasureError) as error:
            sections.append(Section(name, "", undecided=[str(error)]))
    return sections


def write_record(text, out, sections, program, minutes):
    """Write the record and report it; exit status 1 where an item is not decided."""
    path = ROOT / out
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    undecided = [f"{section.title}: {reason}" for section in sections for reason in section.undecided]
    for reason in undecided:
        print(f"{program}: not decided, {reason}", file=sys.stderr)
    print(f"{program}: {len(sections)} items, {len(undecided)} not decided, {minutes:.1f} minutes, record in {out}")
    return 1 if undecided else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the integrator records and write doc/integration.md.")
    parser.add_argument("--out", default="doc/integration.md", help="record to write (default doc/integration.md)")
    parser.add_argument("--items", nargs="+", choices=list(ITEMS), default=list(ITEMS), help="items to run")
    options = parser.parse_args(argv)

    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    sections = run_items(options.items, ITEMS)
    minutes = (time.monotonic() - start) / 60
    try:
        commit, changed = commit_state()
    except RecordError as error:
        print(f"integration.py: {error}", file=sys.stderr)
        return 1
    return write_record(render(sections, commit, changed, minutes), options.out, sections, "integration.py",
                        minutes)


if __name__ == "__main__":
    sys.exit(main())
