#!/usr/bin/env python3
# ==============================================================================
# spreads.py : offset and feedthrough spreads from mismatch samples
# ==============================================================================
"""Writes model/spreads.toml from the mismatch samples of two macro benches.

The yield bench leaves each sample's output at x = y = 0 in offset.dat. The
feedthrough_mismatch bench leaves each sample's output with x a 150 mV
100 kHz sine and y zero in feedthrough.dat. Both are read from the sample
folders that signoff sim writes, SAMPLE_FOLDER with the corner and sample
number filled in.
"""
import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, read_wrdata  # noqa: E402

SAMPLE_FOLDER = "{corner}_sample_{number}"

# feedthrough_mismatch.sp: x drive and the window of its tone
X_AMPLITUDE = 0.15
X_FREQ = 100e3
TONE_T0 = 10e-6
TONE_PERIODS = 2


def phasor(t, v, t_start, freq, periods):
    """Complex amplitude of v at freq over whole periods from t_start, against cos(wt).

    The piecewise-linear record is integrated against exp(-jwt) exactly.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise MeasureError("a record of at least 3 points is needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinity in the record")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if freq <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError(f"need a positive frequency and whole periods, got {freq}, {periods}")
    t_end = t_start + periods / freq
    if t_start < t[0] or t_end > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {t_start:g} to {t_end:g} s lies outside the record")
    inside = (t > t_start) & (t < t_end)
    if np.count_nonzero(inside) < 8 * periods:
        raise MeasureError(f"{np.count_nonzero(inside)} points in {periods} periods, at least 8 a period needed")
    grid = np.concatenate(([t_start], t[inside], [t_end]))
    samples = np.interp(grid, t, v)
    omega = 2 * np.pi * freq
    start, end = np.exp(-1j * omega * grid[:-1]), np.exp(-1j * omega * grid[1:])
    width = np.diff(grid)
    slope = np.diff(samples) / np.where(width > 0, width, 1)
    segments = (samples[:-1] * (start - end) / (1j * omega)
                + slope * (width * end / (-1j * omega) + (end - start) / omega ** 2))
    return complex(2 / (t_end - t_start) * np.sum(segments))


def sine_feedthrough(t, out, amplitude=X_AMPLITUDE, freq=X_FREQ, t_start=TONE_T0, periods=TONE_PERIODS):
    """Signed feedthrough in V/V of a sine drive amplitude * sin(wt): the tone's
    amplitude over the drive's, with the sign of its part in phase with the drive.

    A static feedthrough lags the drive by the output's response only, a few
    degrees at 100 kHz. A tone more than 60 degrees off both phases has no
    sign, and fails. A tone below 1e-9 of the drive, the solver's floor, is
    zero.
    """
    if amplitude <= 0:
        raise MeasureError(f"drive amplitude {amplitude:g} must be positive")
    tone = phasor(t, out, t_start, freq, periods)
    if abs(tone) < 1e-9 * amplitude:
        return 0.0
    # a sin(wt) has the phasor -j a
    in_phase = -tone.imag
    if abs(in_phase) < 0.5 * abs(tone):
        raise MeasureError(f"the tone {abs(tone):g} V lies more than 60 deg off the drive's phase, "
                           "so its sign is unknown")
    return float(np.sign(in_phase) * abs(tone) / amplitude)


def spread(values):
    """Mean and standard deviation (n - 1) of at least 3 samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise MeasureError("at least 3 samples are needed for a spread")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN among the samples")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def sample_folders(runs, corner, samples):
    """The sample folders 1 to samples under runs; each must exist."""
    folders = [pathlib.Path(runs) / SAMPLE_FOLDER.format(corner=corner, number=number)
               for number in range(1, samples + 1)]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise MeasureError(f"{len(missing)} of {samples} sample folders are missing, first {missing[0]}")
    return folders


def offsets(runs, corner, samples):
    values = []
    for folder in sample_folders(runs, corner, samples):
        column = read_wrdata(folder / "offset.dat")["offset"]
        if len(column) != 1:
            raise MeasureError(f"{folder / 'offset.dat'}: {len(column)} rows, one operating point expected")
        values.append(float(column[0]))
    return values


def feedthroughs(runs, corner, samples):
    values = []
    for folder in sample_folders(runs, corner, samples):
        record = read_wrdata(folder / "feedthrough.dat")
        values.append(sine_feedthrough(record["time"], record["out"]))
    return values


def spreads_file(offset_values, feedthrough_values, corner, run):
    """Text of model/spreads.toml."""
    if len(offset_values) != len(feedthrough_values):
        raise MeasureError(f"{len(offset_values)} offset and {len(feedthrough_values)} feedthrough samples")
    offset_mean, offset_sigma = spread(offset_values)
    feedthrough_mean, feedthrough_sigma = spread(feedthrough_values)
    rule = "# " + "=" * 78
    lines = [
        rule,
        "# spreads.toml : offset and x feedthrough spreads of the macro, generated",
        rule,
        f"# Generated by model/spreads.py from {len(offset_values)} mismatch samples of the yield",
        f"# and feedthrough_mismatch benches at the {corner} corner, run by",
        f"# {run}. Do not edit.",
        "# Offset is OUTP - OUTN at x = y = 0. Feedthrough is the 100 kHz output over",
        "# a 150 mV x sine at y = 0, signed by its part in phase with x.",
        "# model/characterise.py copies the sigmas into the model's package.",
        "",
        f'run = "{run}"',
        f'corner = "{corner}"',
        f"samples = {len(offset_values)}",
        f"offset_mean_v = {offset_mean:.6g}",
        f"offset_sigma_v = {offset_sigma:.6g}",
        f"feedthrough_mean = {feedthrough_mean:.6g}",
        f"feedthrough_sigma = {feedthrough_sigma:.6g}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--offset-runs", required=True, help="the yield bench's folder of sample runs")
    parser.add_argument("--feedthrough-runs", required=True, help="the feedthrough_mismatch bench's folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--run", required=True, help="the command and commit that made the samples")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    try:
        text = spreads_file(offsets(options.offset_runs, options.corner, options.samples),
                            feedthroughs(options.feedthrough_runs, options.corner, options.samples),
                            options.corner, options.run)
        pathlib.Path(options.out).write_text(text)
    except (MeasureError, OSError) as error:
        print(f"spreads.py: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
