#!/usr/bin/env python3
# ==============================================================================
# crossings.py : shortest benches at the corner crossings
# ==============================================================================
import argparse
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from integration import RecordError, Run, commit_state, parse_values  # noqa: E402

CONFIG = "benches/crossings.toml"
CORNERS = ["ff_1v08_hot_bcs", "ff_1v08_hot_wcs", "ss_1v08_cold_bcs", "ff_1v32_hot_wcs", "ss_1v32_cold_wcs",
           "ff_1v08_cold_bcs"]
BENCHES = ["linearity", "stability", "noise", "wakeup"]
ROW = re.compile(r"^row (\S+), (.+?): (.*) at (\S+)$")

# wake-up mismatch samples
SAMPLE_CORNER = "ss_1v32_cold_wcs"
SAMPLES = 10
SAMPLE_RUNS = Path("build/crossings/wakeup_samples")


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
    # one simulation a call, as the calls run side by side; --samples 0 leaves
    # out the wake-up sample rows, which run at one corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return bench, corner, parse_rows(done.stdout + done.stderr, bench, corner, SKIP)


# ------------------------------------------------------------------------------
# Wake-up mismatch samples
# ------------------------------------------------------------------------------

def operating_point(log):
    """How ngspice found the first operating point of a run log, or None where it found none.

    ngspice tries Newton's method, then dynamic and true gmin stepping, then
    source stepping, then a transient from ramped supplies. Each step that it
    starts leaves a note and each that fails a warning, so the last step
    started is the one that found the point, unless it failed too.
    """
    if not log.strip():
        return None
    steps = [("Transient op started", "Transient op finished successfully", "transient op"),
             ("Starting source stepping", "source stepping failed", "source stepping"),
             ("Starting true gmin stepping", "True gmin stepping failed", "true gmin stepping"),
             ("Starting dynamic gmin stepping", "Dynamic gmin stepping failed", "dynamic gmin stepping")]
    for started, ended, name in steps:
        if started in log:
            if name == "transient op":
                return name if ended in log else None
            return None if ended in log else name
    return "Newton's method"


def log_reason(log):
    """The error line of a run log, for a sample that gave no value."""
    lines = [line.strip() for line in log.splitlines() if "OSDI" not in line]
    for line in lines:
        if re.search(r"singular|too small|error|aborted", line, re.IGNORECASE):
            return line
    failed = [line for line in lines if "failed" in line.lower()]
    return failed[-1] if failed else "the run log gives no error line"


def sample_rows(run, corner, count, logs):
    """(rows, failures) of the nominal run and the samples, each row (label, operating point, wake-up us, error %).

    logs maps each sample, None for the nominal run, to its run log's text.
    A run without both figures, or with figures but no operating point in its
    log, gets None figures and a failure with the reason.
    """
    rows, failures = [], []
    for sample in [None] + list(range(1, count + 1)):
        label = "nominal" if sample is None else str(sample)
        names = ("wakeup", "ready_settled") if sample is None else ("wakeup_sample", "ready_settled_sample")
        log = logs.get(sample, "")
        method = operating_point(log)
        try:
            figures = tuple(run.value(name, corner, sample=sample) for name in names)
            if method is None:
                raise RecordError("figures, but the run log shows no operating point")
            rows.append((label, method, *figures))
        except RecordError as error:
            reason = log_reason(log) if log else str(error)
            failures.append(f"{'the nominal run' if sample is None else f'sample {sample}'}: {reason}")
            rows.append((label, method, None, None))
    return rows, failures


def wakeup_samples(count, corner, jobs):
    """(command, rows, failures) of the wake-up bench's nominal run and mismatch samples at one corner."""
    shutil.rmtree(ROOT / SAMPLE_RUNS, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, "wakeup", "--corner", corner, "--samples", str(count), "-j", str(jobs),
               "--out", str(SAMPLE_RUNS)]
    print("crossings.py:", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / SAMPLE_RUNS.parent / "wakeup_samples.log").write_text(text)
    path = ROOT / SAMPLE_RUNS / "spec" / "values.csv"
    values = parse_values(path.read_text(), path.relative_to(ROOT)) if path.exists() else {}
    logs = {}
    for sample in [None] + list(range(1, count + 1)):
        folder = corner if sample is None else f"{corner}_sample_{sample}"
        log = ROOT / SAMPLE_RUNS / "spec" / "wakeup" / folder / "run.log"
        if log.exists():
            logs[sample] = log.read_text(errors="replace")
    rows, failures = sample_rows(Run(command, "wakeup_samples", "wakeup", text, values), corner, count, logs)
    return command, rows, failures


def sample_table(rows):
    """Record lines of the nominal run and the samples."""
    lines = ["| Run | Power-down operating point by | Wake-up | Output error at READY |", "|---|---|---|---|"]
    for label, method, time_us, error_pct in rows:
        if time_us is None:
            lines.append(f"| {label} | {method or 'not found'} | no value | no value |")
        else:
            lines.append(f"| {label} | {method} | {time_us:.3f} us | {error_pct:.3f} % |")
    return lines


def sample_summary(rows):
    """Sentences on the samples: how many converged and how, the wake-up range and the worst READY error."""
    rows = [row for row in rows if row[0] != "nominal"]
    if not rows:
        raise RecordError("no samples")
    done = [row for row in rows if row[2] is not None]
    missing = [row[0] for row in rows if row[2] is None]
    if not done:
        return f"None of the {len(rows)} samples gave a wake-up figure."
    if missing:
        opening = (f"{len(done)} of the {len(rows)} samples converged, and sample{'s' if len(missing) > 1 else ''} "
                   f"{', '.join(missing)} did not")
    else:
        opening = f"Every one of the {len(rows)} samples converged"
    methods = {}
    for row in done:
        methods[row[1]] = methods.get(row[1], 0) + 1
    found = " and ".join(f"{method} in {count} of {len(done)}" for method, count in methods.items())
    times = [row[2] for row in done]
    worst_sample, _, _, worst_error = max(done, key=lambda row: row[3])
    return (f"{opening}. Their power-down operating point was found by {found}. The wake-up took "
            f"{min(times):.3f} to {max(times):.3f} us, and the worst output error at READY's rise was "
            f"{worst_error:.3f} % (sample {worst_sample}).")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (default 2)")
    parser.add_argument("--out", default="build/crossings/crossings.md", help="record to write")
    parser.add_argument("--benches", nargs="+", default=BENCHES, choices=BENCHES, help="benches to run (default all)")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"wake-up mismatch samples at {SAMPLE_CORNER}, 0 for none (default {SAMPLES})")
    options = parser.parse_args(argv)
    if options.samples == 1 or options.samples < 0:
        parser.error("--samples takes 0, or 2 or more")
    start = time.monotonic()
    (ROOT / options.out).parent.mkdir(parents=True, exist_ok=True)
    # the commit that runs, taken before any file can change under the run
    try:
        commit, changed = commit_state()
    except RecordError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1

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

    # the samples run after the table's runs, so that at most jobs run at once
    failures = []
    if options.samples:
        command, rows, failures = wakeup_samples(options.samples, SAMPLE_CORNER, options.jobs)
        lines += ["", f"Wake-up of the nominal netlist and {options.samples} fixed-seed mismatch samples at "
                  f"{SAMPLE_CORNER}, from `{' '.join(command)}`:", ""]
        lines += sample_table(rows) + ["", sample_summary(rows)]

    minutes = (time.monotonic() - start) / 60
    where = f"commit {commit}" + (" with uncommitted changes to " + ", ".join(changed) if changed else "")
    lines += ["", f"Run of `make crossings` on {where}, {minutes:.1f} minutes."]
    out = ROOT / options.out
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for failure in failures:
        print(f"crossings.py: no value, {failure}", file=sys.stderr)
    print(f"crossings.py: {failed} rows not met, {len(failures)} samples without a value, record in {options.out}")
    return 1 if failed or failures else 0


if __name__ == "__main__":
    sys.exit(main())
