#!/usr/bin/env python3
# ==============================================================================
# figures.py : routed sequencer's violations and worst slacks
# ==============================================================================
import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("ihp-sg13g2") / "conquad_seq" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FlowError(f"{path}: not text") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: '{text}' is not finite")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise FlowError(f"{where}: '{text}' is not a count")
    return int(text)


def last_count(path, marker, pattern):
    """Value of the last line holding marker; pattern must then match it."""
    lines = [line for line in read_text(path).splitlines() if marker in line]
    if not lines:
        raise FlowError(f"{path}: no line with '{marker}'")
    match = re.search(pattern, lines[-1])
    if match is None:
        raise FlowError(f"{path}: can't read '{lines[-1].strip()}'")
    return count(match[1], path)


def route_violations(path):
    """Detailed router's count after its last iteration."""
    return last_count(path, "DRT-0199", r"Number of violations = (\S+?)\.?$")


def antenna_violations(path):
    """Nets that still break the antenna rule after repair."""
    return last_count(path, "ANT-0002", r"Found (\S+) net violations")


def drc_items(path):
    """Marker count of a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def report_slacks(path):
    """Worst setup and hold slack over both corners, from the final report."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    slacks = []
    for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"{path}: {key} is {value!r}")
        slacks.append(number(str(value), f"{path}: {key}"))
    return tuple(slacks)


def corner_slacks(path):
    """Setup and hold slack of an STA run with one corner loaded."""
    text = read_text(path)
    slacks = []
    for check in ("max", "min"):
        lines = re.findall(rf"(?m)^worst slack {check} (.*)$", text)
        if len(lines) != 1:
            raise FlowError(f"{path}: {len(lines)} lines of worst {check} slack")
        slacks.append(number(lines[0].strip(), f"{path}: worst slack {check}"))
    return tuple(slacks)


def worst(slacks):
    """Least of the slacks."""
    if not slacks:
        raise FlowError("no slack to compare")
    return min(slacks)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work):
    work = Path(work)
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    gds = work / "results" / DESIGN / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"{gds}: no routed GDS")

    # Violations add the detailed router's shorts and spacings, the antenna
    # nets left after the flow's repair, and the markers of the platform's
    # and the kit's DRC decks on the GDS. An error that both decks see counts
    # twice, which can't hide one.
    route_log = logs / "5_2_route.log"
    violations = (route_violations(route_log) + antenna_violations(route_log)
                  + drc_items(reports / "6_drc_nodensity.lyrdb")
                  + drc_items(reports / "6_drc_kit" / "6_final_conquad_seq_full.lyrdb"))

    # The flow's own worst slacks come from one session with both corners
    # loaded. Each corner alone is read too, and the least of all stands.
    slacks = [report_slacks(logs / "6_report.json")]
    slacks += [corner_slacks(reports / f"6_slack_{corner}.rpt") for corner in CORNERS]
    return violations, worst([setup for setup, _ in slacks]), worst([hold for _, hold in slacks])


def main():
    parser = argparse.ArgumentParser(description="Figures of the sequencer's routed flow run.")
    parser.add_argument("work", help="the flow's WORK_HOME")
    arguments = parser.parse_args()
    try:
        violations, setup, hold = figures(arguments.work)
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    # bare names, signoff prefixes the bench
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
