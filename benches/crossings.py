#!/usr/bin/env python3
# ==============================================================================
# crossings.py : shortest benches at the corner crossings
# ==============================================================================
import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ["ff_1v08_hot_bcs", "ff_1v08_hot_wcs", "ss_1v08_cold_bcs", "ff_1v32_hot_wcs", "ss_1v32_cold_wcs",
           "ff_1v08_cold_bcs"]
BENCHES = ["linearity", "stability", "noise", "wakeup"]
ROW = re.compile(r"^row (\S+), (.+?): (.*) at (\S+)$")


def corner_bound_rows(paths):
    """Names of the rows that their configuration limits to named corners."""
    names = set()
    for path in paths:
        with open(path, "rb") as handle:
            names |= {row["name"] for row in tomllib.load(handle).get("spec", []) if "corners" in row}
    return names


def parse_rows(text, bench, corner, skip=()):
    """Row verdicts that signoff sim printed for one corner, each as (row, verdict, figure).

    Rows in skip are stated at named corners only and are left out. A run
    that printed no other row gives a row of its own with the verdict
    'failed to run', so that it is recorded and never read as met.
    """
    rows = []
    for line in text.splitlines():
        match = ROW.match(line)
        if match and match[4] == corner and match[1] not in skip:
            rows.append((match[1], match[2], match[3]))
    if not rows:
        first = text.strip().split("\n", 1)[0]
        rows.append((bench, "failed to run", first))
    return rows


SKIP = corner_bound_rows([ROOT / "signoff" / "conquad.limits.toml", ROOT / "signoff" / "conquad.toml"])


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return bench, corner, parse_rows(done.stdout + done.stderr, bench, corner, SKIP)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (default 3)")
    parser.add_argument("--out", default="build/crossings/crossings.md", help="record to write")
    parser.add_argument("--benches", nargs="+", default=BENCHES, choices=BENCHES, help="benches to run (default all)")
    options = parser.parse_args(argv)

    # Separate bench names keep their run folders apart, so each bench runs its
    # corners one after another while the benches run side by side.
    def bench_series(bench):
        return [run(bench, corner) for corner in CORNERS]

    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = [result for series in pool.map(bench_series, options.benches) for result in series]

    lines = ["| Corner | Bench | Row | Verdict | Figure against limit |", "|---|---|---|---|---|"]
    failed = 0
    for bench, corner, rows in sorted(results, key=lambda item: (CORNERS.index(item[1]), item[0])):
        for row, verdict, figure in rows:
            failed += not verdict.startswith("met")
            lines.append(f"| {corner} | {bench} | {row} | {verdict} | {figure} |")
    out = ROOT / options.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"crossings.py: {failed} rows not met, record in {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
