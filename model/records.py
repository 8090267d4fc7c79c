#!/usr/bin/env python3
# ==============================================================================
# records.py : long records on the real-number model
# ==============================================================================
import argparse
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, linearity, period_average, tone_amplitude  # noqa: E402

FULL_SCALE = 0.15
PHASES_DEG = [0, 30, 60, 90, 120, 150, 180]
FREQUENCIES_HZ = [10e3, 50e3, 100e3, 200e3]
HARMONICS = [1, 2, 3, 4, 6]


def read_columns(text, names):
    """Rows printed under a header line of the given column names."""
    lines = [line.split() for line in text.splitlines()]
    try:
        start = lines.index(names) + 1
    except ValueError:
        raise MeasureError(f"no header line {' '.join(names)!r} in the model's output") from None
    rows = []
    for fields in lines[start:]:
        if len(fields) != len(names):
            break
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            break
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} rows under {' '.join(names)!r}, at least 3 needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError("NaN or infinity in the model's output")
    return data.T


def function_error_pct(average, dc_product, phase_deg):
    """Percent by which the average misses dc_product * cos(phase) / 2.

    Near 90 degrees the ideal average vanishes, so the miss is stated in
    percent of half the DC product there.
    """
    ideal = dc_product * np.cos(np.radians(phase_deg)) / 2
    if dc_product == 0:
        raise MeasureError("zero DC product")
    return abs(average - ideal) / abs(dc_product / 2) * 100


class Model:
    def __init__(self, params, folder):
        self.folder = folder
        self.image = folder / "model_tb.vvp"
        sources = [params, ROOT / "rtl" / "conquad_seq.sv", ROOT / "model" / "conquad.sv",
                   ROOT / "model" / "model_tb.sv"]
        subprocess.run(["iverilog", "-g2012", "-o", str(self.image)] + [str(path) for path in sources], check=True)

    def run(self, *plusargs):
        result = subprocess.run(["vvp", "-n", str(self.image)] + list(plusargs),
                                capture_output=True, text=True, check=True)
        return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="long records on the model")
    parser.add_argument("--params", default=str(ROOT / "model" / "conquad_params.sv"))
    parser.add_argument("--out", default=str(ROOT / "build" / "model"))
    options = parser.parse_args(argv)
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    model = Model(pathlib.Path(options.params), folder)
    lines = []

    # full linearity curve
    y, out = read_columns(model.run("+mode=sweep", "+points=301"), ["y", "out"])
    np.savetxt(folder / "linearity.txt", np.column_stack([y, out]), header="y out")
    error, full_scale, offset = linearity(y, out, FULL_SCALE)
    dc_product = float(np.interp(FULL_SCALE, y, out))
    lines += ["The linearity over 301 points of y within +/-150 mV, with x at full scale, is given below.", "",
              "| Figure | Value |", "|---|---|",
              f"| worst deviation from the best-fit line | {error:.4f} % |",
              f"| full scale of the best-fit line | {full_scale * 1e3:.2f} mV |",
              f"| output at x = y = +150 mV | {dc_product * 1e3:.2f} mV |", ""]

    # long spectrum at 50 kHz and 60 degrees
    t, out = read_columns(model.run("+mode=sines", "+freq_hz=50000", "+phase_deg=60", "+periods=200",
                                    "+step_ns=20"), ["time", "out"])
    start = t[0]
    average = period_average(t, out, start, 20e-6, 200)
    lines += ["The output spectrum over 200 periods of two 150 mV sines at 50 kHz, 60 degrees apart, is given below.", "",
              "| Component | Amplitude |", "|---|---|", f"| DC | {average * 1e3:.3f} mV |"]
    for harmonic in HARMONICS:
        amplitude = tone_amplitude(t, out, start, 50e3 * harmonic, 200 * harmonic)
        lines.append(f"| {50 * harmonic} kHz | {amplitude * 1e3:.4g} mV |")
    lines.append("")

    # main function at other phases and frequencies
    lines += ["The main function at other phases and frequencies is given below, as the DC average's "
              f"distance from half the DC product ({dc_product * 1e3:.2f} mV) times cos(phase), in percent "
              "of half the DC product.", "",
              "| Frequency | " + " | ".join(f"{phase} deg" for phase in PHASES_DEG) + " |",
              "|---|" + "---|" * len(PHASES_DEG)]
    for frequency in FREQUENCIES_HZ:
        cells = []
        for phase in PHASES_DEG:
            step = min(20.0, 1e9 / frequency / 200)
            t, out = read_columns(model.run("+mode=sines", f"+freq_hz={frequency}", f"+phase_deg={phase}",
                                            "+periods=4", f"+step_ns={step}"), ["time", "out"])
            average = period_average(t, out, t[0], 1 / frequency, 4)
            cells.append(f"{function_error_pct(average, dc_product, phase):.3f} %")
        lines.append(f"| {frequency / 1e3:g} kHz | " + " | ".join(cells) + " |")
    lines.append("")

    (folder / "records.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
