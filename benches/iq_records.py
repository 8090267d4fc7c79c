#!/usr/bin/env python3
# ==============================================================================
# iq_records.py : I/Q phase and crosstalk records through signoff sim
# ==============================================================================
import argparse
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from integration import (RecordError, Run, Section, commit_state, parse_values, render_record,  # noqa: E402
                         run_items, spread, table, write_record)
from measure import MeasureError, worst  # noqa: E402

CONFIG = "benches/iq_records.toml"
RUNS = Path("build/iq_records")
JOBS = 2

# phase
PHASE_CORNER = "slow"
PHASE_SAMPLES = 40
PHASE_BAND_DEG = 0.5
CHECK_AGREE_DEG = 0.05

# crosstalk
CROSSTALK_CORNERS = ["typ", "slow"]
CROSSTALK_SAMPLES = 10
TONE_AGREE = 2.0


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(benches, corners, label, samples):
    """Runs signoff sim on some benches into a folder of its own; one Run a bench, sharing the output.

    signoff sim exits 1 where a locked row misses its limit under the
    record's conditions, so the exit status is not used; a run that gave no
    value is found when its value is asked for.
    """
    out = RUNS / label
    shutil.rmtree(ROOT / out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(JOBS), "--out", str(out),
               "--samples", str(samples)]
    print("iq_records.py:", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (ROOT / RUNS / f"{label}.log").write_text(text)
    path = ROOT / out / "spec" / "values.csv"
    values = parse_values(path.read_text(), path.relative_to(ROOT)) if path.exists() else {}
    return {bench: Run(command, label, bench, text, values) for bench in benches}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def count_within(values, band):
    """How many values lie within +/-band."""
    if band <= 0:
        raise RecordError(f"band must be positive, got {band:g}")
    if not values:
        raise RecordError("no values to count")
    if not all(math.isfinite(value) for value in values):
        raise RecordError("NaN or infinity among the values")
    return sum(abs(value) <= band for value in values)


def median(values):
    """Median of finite values."""
    if not values:
        raise RecordError("no values for a median")
    if not all(math.isfinite(value) for value in values):
        raise RecordError("NaN or infinity among the values")
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def agree(first, second, tolerance, what):
    """first - second, which must lie within +/-tolerance."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise RecordError(f"{what}: NaN or infinity")
    difference = first - second
    if abs(difference) > tolerance:
        raise RecordError(f"{what}: {first:.4f} and {second:.4f} differ by {difference:+.4f}, more than "
                          f"{tolerance:g}")
    return difference


def tone_ratios(transient, small_signal, factor):
    """(least, greatest) ratio of transient to small-signal tones, each within a factor of the other."""
    if len(transient) != len(small_signal) or not transient:
        raise RecordError("the transient and small-signal tones differ in number or are none")
    if factor <= 1:
        raise RecordError(f"factor must exceed 1, got {factor:g}")
    ratios = []
    for number, (tone, reference) in enumerate(zip(transient, small_signal), start=1):
        if not (math.isfinite(tone) and math.isfinite(reference)) or tone <= 0 or reference <= 0:
            raise RecordError(f"run {number}: tones {tone:g} and {reference:g} are not both positive")
        ratios.append(tone / reference)
    least, greatest = min(ratios), max(ratios)
    if least < 1 / factor or greatest > factor:
        raise RecordError(f"transient over small-signal tone from {least:.3g} to {greatest:.3g}, outside a factor "
                          f"of {factor:g}")
    return least, greatest


def least_of(values):
    """(sample number from 1, value) of the least value."""
    index, value = worst({number: value for number, value in enumerate(values, start=1)}, "least")
    return index, value


# ------------------------------------------------------------------------------
# Items
# ------------------------------------------------------------------------------

def item_phase():
    section = Section("I/Q phase spread",
                      "The phase error is atan2(Q, I) less 60 degrees, with I and Q each half the difference of "
                      "the output averages over one 50 kHz period with y and with y inverted, as in the iq_phase "
                      "row. It runs on the analog top held ready by tie cells, with no sequencer or clock: "
                      "x_I = 150 mV cos(wt), x_Q = 150 mV sin(wt) and y = 150 mV cos(wt - 60 deg) start from the "
                      "operating point at t = 0, y is inverted at its zero crossing at 28.33 us, and the averages "
                      "are taken from 5 us and from 32 us (benches/iq_phase_ready.sp). The spread is over "
                      f"{PHASE_SAMPLES} fixed-seed mismatch samples at {PHASE_CORNER}. Sigma is the sample standard "
                      "deviation, and the worst sample is the one of largest magnitude. A second run takes the "
                      "sign-off deck of the sequenced macro, benches/iq_function.sp with its 10 MHz clock, on the "
                      "nominal netlist, and the held-ready deck stands for it only where the two agree within "
                      f"{CHECK_AGREE_DEG:g} degrees.")
    try:
        # --samples reaches every bench of a call, so the sequenced deck, some
        # 8 minutes a run, takes a call of its own with none
        ready = simulate(["iq_phase_ready"], [PHASE_CORNER], f"phase_{PHASE_CORNER}", PHASE_SAMPLES)["iq_phase_ready"]
        section.runs.append(ready.shown())
        sequenced = simulate(["iq_function"], [PHASE_CORNER], f"phase_check_{PHASE_CORNER}", 0)["iq_function"]
        section.runs.append(sequenced.shown())
        nominal = ready.value("phase_nominal", PHASE_CORNER)
        check = sequenced.value("iq_phase", PHASE_CORNER)
        rows = [["Nominal, analog top held ready", f"{nominal:+.3f} deg"],
                ["Nominal, sequenced macro (benches/iq_function.sp)", f"{check:+.3f} deg"]]
        try:
            agree(nominal, check, CHECK_AGREE_DEG, "held-ready and sequenced phase")
        except RecordError as error:
            section.undecided.append(str(error))
        values = ready.samples("phase_sample", PHASE_CORNER, PHASE_SAMPLES)
        mean, sigma, index, largest = spread(values)
        within = count_within(values, PHASE_BAND_DEG)
        rows += [[f"Mean of {PHASE_SAMPLES} samples", f"{mean:+.3f} deg"],
                 ["Sigma", f"{sigma:.4f} deg"],
                 ["Worst sample", f"{largest:+.3f} deg (sample {index + 1})"],
                 [f"Samples within +/-{PHASE_BAND_DEG:g} deg", f"{within} of {PHASE_SAMPLES}"]]
        section.summary = {"nominal": nominal, "check": check, "mean": mean, "sigma": sigma, "worst": largest,
                           "within": within}
        section.lines += [f"The phase error at {PHASE_CORNER} is given below.", ""]
        section.lines += table(["Figure", "Phase error"], rows)
        section.lines += ["", "The phase error of each sample is listed below.", ""]
        section.lines += table(["Samples", "Phase error (deg)"],
                               [[f"{first + 1} to {min(first + 8, len(values))}",
                                 " ".join(f"{value:+.3f}" for value in values[first:first + 8])]
                                for first in range(0, len(values), 8)])
    except (RecordError, MeasureError) as error:
        section.undecided.append(str(error))
    return section


def item_crosstalk():
    section = Section("Crosstalk from the quadrature reference",
                      "x_Q is a full-scale 150 mV 100 kHz sine while x_I and y sit at +150 mV DC. The figure is "
                      "the 100 kHz tone at the in-phase output, over its second and third periods, below the "
                      "in-phase full scale, which is half the difference of the in-phase outputs at y = +150 mV "
                      "and -150 mV from the same deck and sample. It runs on the analog top held ready by tie "
                      "cells (benches/iq_crosstalk.sp). The nominal circuit cancels the crosstalk to first order, "
                      f"so the {CROSSTALK_SAMPLES} fixed-seed mismatch samples at each corner give the real "
                      "figure. The tone lies far below the solver's tolerance on the output level, so the deck "
                      "also takes it from an AC analysis at the same operating point, and a run counts only where "
                      f"the two agree within a factor of {TONE_AGREE:g}.")
    rows = []
    try:
        run = simulate(["iq_crosstalk"], CROSSTALK_CORNERS, "crosstalk", CROSSTALK_SAMPLES)["iq_crosstalk"]
        section.runs.append(run.shown())
    except (RecordError, MeasureError) as error:
        section.undecided.append(str(error))
        return section
    for corner in CROSSTALK_CORNERS:
        try:
            nominal = run.value("crosstalk_nominal", corner)
            fullscale = run.value("crosstalk_fullscale_nominal", corner)
            values = run.samples("crosstalk_sample", corner, CROSSTALK_SAMPLES)
            tones = [run.value("crosstalk_tone_nominal", corner)]
            tones += run.samples("crosstalk_tone_sample", corner, CROSSTALK_SAMPLES)
            references = [run.value("crosstalk_ac_nominal", corner)]
            references += run.samples("crosstalk_ac_sample", corner, CROSSTALK_SAMPLES)
            least_ratio, greatest_ratio = tone_ratios(tones, references, TONE_AGREE)
            index, least = least_of(values)
            middle = median(values)
            rows.append([corner, f"{fullscale:.1f}", f"{nominal:.1f}", f"{least:.1f} (sample {index})",
                         f"{middle:.1f}", f"{min(tones[1:]) * 1e3:.1f} to {max(tones[1:]) * 1e3:.1f}",
                         f"{least_ratio:.3f} to {greatest_ratio:.3f}"])
            section.summary[corner] = {"nominal": nominal, "worst": least, "median": middle}
        except (RecordError, MeasureError) as error:
            section.undecided.append(f"{corner}: {error}")
            rows.append([corner, "not decided", str(error), "", "", "", ""])
    section.lines += ["The crosstalk at each corner is given below.", ""]
    section.lines += table(["Corner", "In-phase full scale (mV)", "Nominal (dB)",
                            f"Worst of {CROSSTALK_SAMPLES} (dB)", f"Median of {CROSSTALK_SAMPLES} (dB)",
                            "Sample tones (nV)", "Transient over AC tone"], rows)
    return section


ITEMS = {"phase": item_phase, "crosstalk": item_crosstalk}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def render(sections, commit, changed, minutes):
    intro = ("`make iq-records` (benches/iq_records.py) writes this record. It runs the benches of "
             "benches/iq_records.toml with `signoff sim`, two simulations at a time, and reads each figure from "
             "the run's spec/values.csv. Both records run on the I/Q analog top held ready by tie cells, with no "
             "sequencer or clock. The cores are the extracted layout in every run, and the other blocks are "
             "schematics with estimated wire loads. Each section lists its `signoff sim` commands.")
    return render_record("iq-records.md : I/Q records, generated by make iq-records", "CONQUAD I/Q records",
                         intro, sections, commit, changed, minutes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the I/Q records and write doc/iq-records.md.")
    parser.add_argument("--out", default="doc/iq-records.md", help="record to write (default doc/iq-records.md)")
    parser.add_argument("--items", nargs="+", choices=list(ITEMS), default=list(ITEMS), help="items to run")
    options = parser.parse_args(argv)

    (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    # the commit that runs, taken before any file can change under the run
    try:
        commit, changed = commit_state()
    except RecordError as error:
        print(f"iq_records.py: {error}", file=sys.stderr)
        return 1
    sections = run_items(options.items, ITEMS)
    minutes = (time.monotonic() - start) / 60
    return write_record(render(sections, commit, changed, minutes), options.out, sections, "iq_records.py",
                        minutes)


if __name__ == "__main__":
    sys.exit(main())
