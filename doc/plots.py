#!/usr/bin/env python3
# ==============================================================================
# plots.py : datasheet plots from the benches' records
# ==============================================================================
# Generates doc/transfer.png, doc/linearity_error.png, doc/wakeup.png and
# doc/noise.png (make plots) from the records of signoff sim runs, copied
# into one folder as BENCH_CORNER.dat.
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, fit_line, read_wrdata  # noqa: E402

CORNERS = [("typ", "typical, 1.2 V, 27 C"), ("slow", "slow, 1.08 V, -40 C"), ("fast", "fast, 1.32 V, 85 C")]
FULL_SCALE = 0.15
SIZE = (5.6, 3.4)


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}")


def linearity_plots(runs, out_dir):
    fig_t, ax_t = figure()
    fig_e, ax_e = figure()
    for corner, label in CORNERS:
        record = read_wrdata(runs / f"linearity_{corner}.dat")
        y, out = record["v-sweep"], record["out"]
        slope, intercept = fit_line(y, out)
        error = (out - (slope * y + intercept)) / abs(slope * FULL_SCALE) * 100
        ax_t.plot(y * 1e3, out * 1e3, label=label)
        ax_e.plot(y * 1e3, error, label=label)
    ax_t.set_xlabel("y (mV differential), x = +150 mV")
    ax_t.set_ylabel("OUTP - OUTN (mV)")
    ax_t.legend(fontsize=8)
    ax_e.set_xlabel("y (mV differential), x = +150 mV")
    ax_e.set_ylabel("error from best-fit line (% of full scale)")
    ax_e.legend(fontsize=8)
    save(fig_t, out_dir / "transfer.png")
    save(fig_e, out_dir / "linearity_error.png")


def wakeup_plot(runs, out_dir):
    record = read_wrdata(runs / "wakeup_typ.dat")
    t, out, ready = record["time"], record["out"], record["rdy"]
    # the bench records READY less half the supply
    ready = ready + 0.6
    fig, axes = figure()
    axes.plot(t * 1e6, out * 1e3, label="OUTP - OUTN")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_xlim(0, 6)
    axes.axvline(1.0, color="grey", linewidth=0.8, linestyle="--")
    axes.text(1.05, 0.5, "PD falls", transform=axes.get_xaxis_transform(), fontsize=8)
    right = axes.twinx()
    right.plot(t * 1e6, ready, color="tab:orange", label="READY")
    right.set_ylabel("READY (V)")
    right.set_ylim(-0.1, 1.5)
    lines = axes.get_lines()[:1] + right.get_lines()
    axes.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="center right")
    save(fig, out_dir / "wakeup.png")


def noise_plot(runs, out_dir):
    record = read_wrdata(runs / "noise_typ.dat")
    f, density = record["frequency"], record["onoise_spectrum"]
    fig, axes = figure()
    axes.loglog(f, density * 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (uV/sqrt(Hz))")
    save(fig, out_dir / "noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("runs", help="folder holding BENCH_CORNER.dat records")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(argv)
    runs, out_dir = pathlib.Path(options.runs), pathlib.Path(options.out)
    try:
        linearity_plots(runs, out_dir)
        wakeup_plot(runs, out_dir)
        noise_plot(runs, out_dir)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
