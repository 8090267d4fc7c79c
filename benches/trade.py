#!/usr/bin/env python3
# ==============================================================================
# trade.py : core trade study over candidate sizes and levels
# ==============================================================================
import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------
# Each candidate sets every key below, so that it stands apart from the
# product's present values:
#   triode   (w, l) of XMT1..4, their dummies and replicas
#   sink     (w, l, ng) of the core sinks, the sink master, its preset and replicas
#   sink_ua  sink current, by the width of the bias copy XMPN (2.5 uA per 5 um)
#   source   (w, l, ng) of the PMOS sources and their replicas
#   xcm, ycm input common modes
#   vs       (units, tap) of the reference divider, VSREF at tap/units of VDD

FIRST_CUT = dict(triode=("14u", "70u"), sink=("80u", "20u", "8"), sink_ua=2.5, source=("160u", "20u", "16"),
                 xcm=0.93, ycm=0.73, vs=(10, 6))


def variant(name, note, **changes):
    return dict(FIRST_CUT, name=name, note=note, **changes)


MODERATE = dict(sink=("40u", "40u", "4"), sink_ua=1.25)
CANDIDATES = [
    variant("A", "first cut"),
    variant("B", "VS raised", vs=(12, 8)),
    variant("C", "B, y lowered", vs=(12, 8), ycm=0.68),
    variant("D", "C, triode area / 4", vs=(12, 8), ycm=0.68, triode=("7u", "35u")),
    variant("E", "C, triode area / 2", vs=(12, 8), ycm=0.68, triode=("10u", "50u")),
    variant("F", "E, x lowered", vs=(12, 8), ycm=0.68, xcm=0.85, triode=("10u", "50u")),
    variant("G", "E, sinks doubled", vs=(12, 8), ycm=0.68, triode=("10u", "50u"), sink_ua=5.0),
    variant("H", "E, source area x 2", vs=(12, 8), ycm=0.68, triode=("10u", "50u"), source=("160u", "40u", "16")),
    variant("I", "F, sinks halved in moderate inversion", vs=(12, 8), ycm=0.68, xcm=0.85, triode=("10u", "50u"),
            **MODERATE),
    variant("J", "F, sinks in moderate inversion", vs=(12, 8), ycm=0.68, xcm=0.85, triode=("10u", "50u"),
            sink=("40u", "40u", "4")),
    variant("K", "I, first-cut triode area", vs=(12, 8), ycm=0.68, xcm=0.85, **MODERATE),
    variant("L", "I, x lowered further", vs=(12, 8), ycm=0.68, xcm=0.80, triode=("10u", "50u"), **MODERATE),
    variant("M", "I, triode trimmed for 300 mV at typ (built)", vs=(12, 8), ycm=0.68, xcm=0.85,
            triode=("10u", "54u"), **MODERATE),
]

CORNERS = [("typ", []), ("slow", []), ("fast", []), ("fast", ["--at", "vdd=1.08"])]
GROUPS = {"f": "followers", "s": "sinks", "t": "triode", "p": "sources", "a": "VS pair", "b": "VS pair",
          "o": "OTA pair"}


class TradeError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------------

def resize(text, instances, **values):
    """Set w, l or ng on the lines of the named instances; every instance must be found once."""
    lines = text.split("\n")
    for instance in instances:
        rows = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(rows) != 1:
            raise TradeError(f"{instance}: {len(rows)} lines, one expected")
        line = lines[rows[0]]
        for key, value in values.items():
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line, count=1)
            if count != 1:
                raise TradeError(f"{instance}: no {key}= to set")
        lines[rows[0]] = line
    return "\n".join(lines)


def divider(text, units, tap):
    """Rewrite the XR1..XRn chain from DB to DT with VOCM at the middle and VSREF at tap."""
    if units % 2 or not units // 2 < tap < units:
        raise TradeError(f"divider {units}/{tap}: VOCM needs an even count and VSREF above it")
    lines = text.split("\n")
    rows = [index for index, line in enumerate(lines) if re.match(r"XR\d+\s", line)]
    if not rows or rows != list(range(rows[0], rows[-1] + 1)):
        raise TradeError("reference divider XR1..XRn not found as one block")
    length = 920 / units

    def node(index):
        return {0: "DB", units: "DT", units // 2: "VOCM", tap: "VSREF"}.get(index, f"R{index}")

    chain = [f"XR{index:<3d} {node(index):5s} {node(index - 1):5s} VSS rppd w=1u l={length:.2f}u b=0"
             for index in range(units, 0, -1)]
    return "\n".join(lines[:rows[0]] + chain + lines[rows[-1] + 1:])


def candidate_tree(candidate, folder):
    """Copy spice/ and benches/ into folder with the candidate's edits."""
    for name in ("spice", "benches"):
        if (folder / name).exists():
            shutil.rmtree(folder / name)
        shutil.copytree(ROOT / name, folder / name)
    paths = {name: folder / path for name, path in (
        ("core", "spice/conquad_core.spice"), ("bias", "spice/conquad_bias.spice"),
        ("bias_out", "spice/conquad_bias_out.spice"),
        ("cmsrc", "spice/conquad_cmsrc.spice"), ("margins", "benches/margins.inc"),
        ("commonmode", "benches/commonmode.inc"))}
    text = {name: path.read_text() for name, path in paths.items()}

    w, l = candidate["triode"]
    text["core"] = resize(text["core"], ["XMT1", "XMT2", "XMT3", "XMT4", "XMDT1", "XMDT2"], w=w, l=l)
    text["margins"] = resize(text["margins"], ["XRT1", "XRT2", "XRT3", "XRT4"], w=w, l=l)

    w, l, ng = candidate["sink"]
    text["core"] = resize(text["core"], ["XMS1", "XMS2", "XMS3", "XMS4"], w=w, l=l, ng=ng)
    text["core"] = resize(text["core"], ["XMDS1", "XMDS2"], l=l)
    text["bias"] = resize(text["bias"], ["XMSM"], w=w, l=l, ng=ng)
    text["bias_out"] = resize(text["bias_out"], ["XMDB"], w=f"{6 * float(w[:-1]):g}u", l=l, ng=str(6 * int(ng)))
    text["margins"] = resize(text["margins"], ["XRS1", "XRS2", "XRS3", "XRS4"], w=w, l=l, ng=ng)
    text["bias"] = resize(text["bias"], ["XMPN"], w=f"{2 * candidate['sink_ua']:g}u")

    w, l, ng = candidate["source"]
    text["cmsrc"] = resize(text["cmsrc"], ["XMP1", "XMP2"], w=w, l=l, ng=ng)
    text["margins"] = resize(text["margins"], ["XRP1", "XRP2"], w=w, l=l, ng=ng)

    text["bias"] = divider(text["bias"], *candidate["vs"])
    levels = f".param xcm={candidate['xcm']} ycm={candidate['ycm']}"
    text["commonmode"], count = re.subn(r"(?m)^\.param xcm=\S+ ycm=\S+$", levels, text["commonmode"])
    if count != 1:
        raise TradeError("commonmode.inc holds no '.param xcm= ycm=' line")
    for name, path in paths.items():
        path.write_text(text[name])


def configuration(folder):
    """A sign-off configuration of the candidate's netlists and the trade benches."""
    here = folder.relative_to(ROOT)
    cells = "".join(f'\n[[cell]]\nname      = "{cell}"\nschematic = ["{here}/spice/{cell}.spice"]\n'
                    for cell in ("conquad_core", "conquad_cmsrc", "conquad_ota", "conquad_bias",
                                 "conquad_bias_out"))
    margin_posts = "".join(f"python3 benches/measure.py linearity $SIGNOFF_DIR/linearity.dat --margins 'm_{group}*' "
                           f"--prefix {group}_\n" for group in GROUPS)
    text = f'''include = "signoff/conquad.limits.toml"
name = "trade-{folder.name}"

[spice]
options = "method=gear reltol=1e-4"
{cells}
[[bench]]
name = "linearity"
deck = "{here}/benches/linearity.sp"
post = """
python3 benches/measure.py linearity $SIGNOFF_DIR/linearity.dat --margins 'm_*'
{margin_posts}"""

[[bench]]
name = "yield"
deck = "{here}/benches/yield.sp"
post = "python3 benches/measure.py yield $SIGNOFF_DIR/offset.dat $SIGNOFF_DIR/linearity.dat"

[[bench]]
name = "noise"
deck = "{here}/benches/noise.sp"

[[bench]]
name = "xinput"
deck = "{here}/benches/xinput.sp"

[[bench]]
name = "feedthrough_mismatch"
deck = "{here}/benches/feedthrough_mismatch.sp"
post = """
python3 benches/measure.py rejection $SIGNOFF_DIR/feedthrough.dat $SIGNOFF_DIR/fullscale.dat \\
  --t0 10e-6 --freq 100e3 --periods 2
"""
'''
    path = folder / "trade.toml"
    path.write_text(text)
    return path.relative_to(ROOT)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_figures(runs):
    """{figure: [value of each run]} from the 'name = number' lines of each run's logs."""
    if not runs:
        raise TradeError("no run folders")
    figures = {}
    for run in runs:
        logs = [run / log for log in ("run.log", "post.log") if (run / log).exists()]
        if not logs:
            raise TradeError(f"{run}: no run.log")
        for path in logs:
            for match in re.finditer(r"(?m)^(\w+) = (\S+)$", path.read_text()):
                try:
                    figures.setdefault(match[1], []).append(float(match[2]))
                except ValueError:
                    raise TradeError(f"{path}: unreadable figure {match[0]!r}") from None
    return figures


def sample_sigma(values, count):
    """Sample standard deviation of exactly count values."""
    if len(values) != count:
        raise TradeError(f"{len(values)} samples of {count}")
    mean = sum(values) / count
    return (sum((value - mean) ** 2 for value in values) / (count - 1)) ** 0.5


def simulate(config, name, bench, corner, extra=()):
    """Figures of one signoff sim, {figure: [value of each run]}, read from the runs' logs."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    first = done.stdout.split("\n", 1)[0]
    if done.returncode != 0 or "ngspice" in first or "gave no value" in first or "failed" in first:
        raise TradeError(f"{' '.join(command)}: {first or done.stderr.strip()}")
    folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench
    return read_figures(sorted(folder.iterdir()) if folder.is_dir() else [])


def evaluate(candidate):
    folder = ROOT / "build" / "trade" / candidate["name"]
    folder.mkdir(parents=True, exist_ok=True)
    candidate_tree(candidate, folder)
    config = configuration(folder)
    name = f"trade-{candidate['name']}"
    row = {"name": candidate["name"], "note": candidate["note"]}

    def one(bench, corner, figure, extra=()):
        values = simulate(config, name, bench, corner, extra).get(figure, [])
        if len(values) != 1:
            raise TradeError(f"{bench} at {corner} {' '.join(extra)}: {len(values)} values of {figure}")
        return values[0]

    for corner, extra in CORNERS:
        label = corner + ("_1v08" if extra else "")
        figures = simulate(config, name, "linearity", corner, extra)
        row[f"lin_{label}"] = figures["error_pct"][0]
        row[f"fs_{label}"] = figures["fullscale_mv"][0]
        for group in GROUPS:
            row[f"m{group}_{label}"] = figures[f"{group}_margin_mv"][0]
    for corner in ("typ", "slow"):
        row[f"noise_{corner}"] = one("noise", corner, "output_uvrms")
    figures = simulate(config, name, "xinput", "typ")
    row.update(supply_ua=figures["supply_ua"][0], phase_deg=figures["phase_deg"][0], cin_pf=figures["cin_pf"][0])
    figures = simulate(config, name, "yield", "slow", ["--samples", "40"])
    offsets = figures["offset_mv"]
    row["offset_sigma_mv"] = sample_sigma(offsets, 40)
    row["offset_worst_mv"] = max(map(abs, offsets))
    row["yield_pass"] = sum(figures["pass"])
    figures = simulate(config, name, "feedthrough_mismatch", "slow", ["--samples", "40"])
    if len(figures["rejection_db"]) != 40:
        raise TradeError(f"feedthrough_mismatch: {len(figures['rejection_db'])} samples of 40")
    row["feedthrough_worst_db"] = min(figures["rejection_db"])
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the core trade study and write build/trade/trade.csv.")
    parser.add_argument("names", nargs="*", help="candidates to run (default all)")
    options = parser.parse_args(argv)
    chosen = [candidate for candidate in CANDIDATES if not options.names or candidate["name"] in options.names]
    if len(chosen) != len(options.names or CANDIDATES):
        print(f"trade.py: unknown candidate among {options.names}", file=sys.stderr)
        return 1

    rows = []
    for candidate in chosen:
        try:
            rows.append(evaluate(candidate))
        except TradeError as error:
            print(f"trade.py {candidate['name']}: {error}", file=sys.stderr)
            return 1
        print(", ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                        for key, value in rows[-1].items()), flush=True)

    path = ROOT / "build" / "trade" / "trade.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    (path.parent / "trade.md").write_text(table(rows))
    print(f"trade.py: {len(rows)} candidates in {path.relative_to(ROOT)} and trade.md")
    return 0


SUMMARY = [("name", "Candidate", "{}"), ("lin_slow", "Linearity slow (%)", "{:.3f}"),
           ("lin_fast_1v08", "Linearity fast 1.08 V (%)", "{:.3f}"),
           ("margin_core", "Least core margin (mV)", "{:.0f}"),
           ("mf_fast_1v08", "Follower margin fast 1.08 V (mV)", "{:.0f}"), ("noise_typ", "Noise typ (uV)", "{:.0f}"),
           ("noise_slow", "Noise slow (uV)", "{:.0f}"), ("offset_sigma_mv", "Offset sigma slow (mV)", "{:.2f}"),
           ("yield_pass", "Yield slow (of 40)", "{:.0f}"), ("feedthrough_worst_db", "Worst feedthrough slow (dB)", "{:.1f}"),
           ("cin_pf", "x pin C (pF)", "{:.1f}"), ("phase_deg", "x lag at 50 kHz (deg)", "{:.2f}"),
           ("supply_ua", "Supply typ (uA)", "{:.0f}")]


def table(rows):
    """Markdown table of the main figures.

    The least core margin is taken over the followers, sinks, triode devices
    and sources at every corner; the loop pairs belong to other blocks.
    """
    for row in rows:
        row["margin_core"] = min(value for key, value in row.items() if re.fullmatch(r"m[fstp]_\w+", key))
    lines = ["| " + " | ".join(title for _, title, _ in SUMMARY) + " |", "|" + "---|" * len(SUMMARY)]
    lines += ["| " + " | ".join(form.format(row[key]) for key, _, form in SUMMARY) + " |" for row in rows]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
