# ==============================================================================
# test_rules.py : known-answer tests of the own layout-rule measure
# ==============================================================================
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

# far tie and Metal1 patch, so that every case holds the layers the rules need
ANCHOR = [(ACTIV, (-300, -300, -299, -299)), (PSD, (-300.1, -300.1, -298.9, -298.9)),
          (METAL1, (-300, -298, -299.8, -297.8))]

# Writes the case's GDS with KLayout: a top cell and an optional child placed
# at the given offsets.
BUILD = """
import json, sys
import klayout.db as db
case = json.load(open(sys.argv[1]))
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
child = layout.create_cell("unit")
for cell, key in ((top, "top"), (child, "child")):
    for (layer, datatype), (x1, y1, x2, y2) in case[key]:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
for x, y in case["places"]:
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))
layout.write(sys.argv[2])
"""


def klayout_python():
    """An interpreter with the klayout module; none found is a failure."""
    candidates = [os.environ.get("PYTHON_EXE"), sys.executable]
    for python in filter(None, candidates):
        try:
            done = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
        except OSError:
            continue
        if done.returncode == 0:
            return python
    raise AssertionError("no Python with the klayout module (set PYTHON_EXE)")


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def line(layer, x1, y1, x2, y2):
    return [(layer, (x1, y1, x2, y2))]


class RulesCase(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.python = klayout_python()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_rules(self, gds, *arguments):
        return subprocess.run([self.python, str(RULES), str(gds), *arguments],
                              capture_output=True, text=True, cwd=ROOT)

    def build(self, shapes, child=(), places=(), anchor=True):
        case = Path(self.folder.name) / "case.json"
        gds = Path(self.folder.name) / "case.gds"
        case.write_text(json.dumps({"top": list(shapes) + (ANCHOR if anchor else []),
                                    "child": list(child), "places": list(places)}))
        subprocess.run([self.python, "-c", BUILD, str(case), str(gds)], check=True)
        return gds

    def measure(self, shapes, **options):
        done = self.run_rules(self.build(shapes, **options), "--top", "case")
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
        self.assertIn("lu_uncovered_um2", figures)
        self.assertIn("spacing_violations", figures)
        return {name: float(value) for name, value in figures.items()}

    def assertUncovered(self, shapes, area, **options):
        self.assertAlmostEqual(self.measure(shapes, **options)["lu_uncovered_um2"], area, places=3)

    def assertViolations(self, shapes, count, layer=None):
        figures = self.measure(shapes)
        self.assertEqual(figures["spacing_violations"], count)
        if layer:
            self.assertEqual(figures[f"spacing_{layer}"], count)


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

class TieDistanceTest(RulesCase):

    def test_far_edge_inside(self):
        self.assertUncovered(tie(0, 0, 1, 2) + nplus(2, 0, 20.5, 2), 0.0)

    def test_far_edge_outside(self):
        self.assertUncovered(tie(0, 0, 1, 2) + nplus(2, 0, 21.5, 2), 1.0)

    def test_outside_to_the_left(self):
        self.assertUncovered(tie(0, 0, 1, 2) + nplus(-20.5, 0, -1, 2), 1.0)

    def test_outside_above(self):
        self.assertUncovered(tie(0, 0, 2, 1) + nplus(0, 2, 2, 21.5), 1.0)

    def test_diagonal_is_euclidean(self):
        # 14 um off the tie's corner in x and y: 19.8 um, inside
        self.assertUncovered(tie(0, 0, 1, 1) + nplus(14, 14, 15, 15), 0.0)

    def test_diagonal_outside(self):
        # 15 um off in x and y: 21.2 um, outside, though a square grow covers it
        self.assertUncovered(tie(0, 0, 1, 1) + nplus(16, 16, 17, 17), 1.0)

    def test_long_nmos_one_tap(self):
        # 70 um gate, tap at the left end: N+ past x = 19.5 is uncovered.  The
        # kit deck's LU.b passes this device.
        device = tie(-1.5, 0, -0.5, 2) + nplus(0, 0, 70, 2) + line(GATPOLY, 0.5, -0.5, 69.5, 2.5)
        self.assertUncovered(device, 101.0)

    def test_long_nmos_two_taps(self):
        device = tie(-1.5, 0, -0.5, 2) + tie(70.5, 0, 71.5, 2) + nplus(0, 0, 70, 2)
        self.assertUncovered(device, 62.0)

    def test_long_nmos_in_placed_cell(self):
        device = tie(-1.5, 0, -0.5, 2) + nplus(0, 0, 70, 2)
        self.assertUncovered([], 202.0, child=device, places=[(0, 0), (0, 50)])

    def test_nwell_nplus_is_no_device(self):
        shapes = tie(0, 0, 1, 2) + nplus(2, 0, 40, 2) + line(NWELL, 1.5, -1, 41, 3)
        self.assertUncovered(shapes, 0.0)

    def test_pplus_in_nwell_is_no_tie(self):
        shapes = tie(0, 0, 1, 2) + line(NWELL, -1, -1, 2, 3) + nplus(3, 0, 6, 2)
        self.assertUncovered(shapes, 6.0)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

class WideSpacingTest(RulesCase):

    def wide_and_narrow(self, layer, width, gap, run, narrow_left=False):
        # wide line 5 um long, narrow 0.2 um line beside it over the run
        wide = line(layer, 0, 0, width, 5)
        if narrow_left:
            return wide + line(layer, -gap - 0.2, 1, -gap, 1 + run)
        return wide + line(layer, width + gap, 1, width + gap + 0.2, 1 + run)

    def test_metal1_outside_space(self):
        self.assertViolations(self.wide_and_narrow(METAL1, 0.5, 0.21, 2), 1, "metal1")

    def test_metal1_outside_space_left(self):
        self.assertViolations(self.wide_and_narrow(METAL1, 0.5, 0.21, 2, narrow_left=True), 1, "metal1")

    def test_metal1_inside_space(self):
        self.assertViolations(self.wide_and_narrow(METAL1, 0.5, 0.23, 2), 0)

    def test_metal1_short_run(self):
        self.assertViolations(self.wide_and_narrow(METAL1, 0.5, 0.21, 0.9), 0)

    def test_metal1_offset_runs(self):
        # narrow line 6 um long, overlapping the wide one by 0.9 or 1.1 um
        wide = line(METAL1, 0, 0, 0.5, 5)
        self.assertViolations(wide + line(METAL1, 0.71, 4.1, 0.91, 10.1), 0)
        self.assertViolations(wide + line(METAL1, 0.71, 3.9, 0.91, 9.9), 1, "metal1")

    def test_metal1_width_limit(self):
        self.assertViolations(self.wide_and_narrow(METAL1, 0.32, 0.21, 2), 1, "metal1")
        self.assertViolations(self.wide_and_narrow(METAL1, 0.28, 0.21, 2), 0)

    def test_metal1_vertical_pair(self):
        shapes = line(METAL1, 0, 0, 5, 0.5) + line(METAL1, 1, 0.71, 3, 0.91)
        self.assertViolations(shapes, 1, "metal1")

    def test_metal3_spaces(self):
        self.assertViolations(self.wide_and_narrow(METAL3, 0.5, 0.23, 2), 1, "metal3")
        self.assertViolations(self.wide_and_narrow(METAL3, 0.5, 0.25, 2), 0)

    def test_metal3_width_limit(self):
        self.assertViolations(self.wide_and_narrow(METAL3, 0.40, 0.23, 2), 1, "metal3")
        self.assertViolations(self.wide_and_narrow(METAL3, 0.38, 0.23, 2), 0)

    def test_metal1_gap_under_metal3_space(self):
        # 0.23 um clears Metal1 but not Metal2 to Metal5
        self.assertViolations(self.wide_and_narrow(METAL1, 0.5, 0.23, 2), 0)

    def test_ten_micron_spaces(self):
        # the kit deck's M2.f misses this pair of wide lines at 0.59 um
        for gap, count in ((0.61, 0), (0.59, 1)):
            with self.subTest(gap=gap):
                shapes = line(METAL2, 0, 0, 11, 12) + line(METAL2, 11 + gap, 0, 22 + gap, 12)
                self.assertViolations(shapes, count, "metal2")

    def test_ten_micron_limits(self):
        # widths of 9.5 um, then a run of 9.5 and 10.5 um, each at 0.59 um
        self.assertViolations(line(METAL2, 0, 0, 9.5, 12) + line(METAL2, 10.09, 0, 19.59, 12), 0)
        self.assertViolations(line(METAL2, 0, 0, 11, 12) + line(METAL2, 11.59, 2.5, 22.59, 14.5), 0)
        self.assertViolations(line(METAL2, 0, 0, 11, 12) + line(METAL2, 11.59, 1.5, 22.59, 13.5), 1)

    def test_narrow_gap_breaks_both_rules(self):
        # one marker from M1.e and one from M1.f
        shapes = line(METAL1, 0, 0, 11, 12) + line(METAL1, 11.2, 0, 11.4, 12)
        self.assertViolations(shapes, 2, "metal1")

    def test_topmetal2_spaces(self):
        for gap, count in ((5.1, 0), (4.9, 1)):
            with self.subTest(gap=gap):
                shapes = line(TOPMETAL2, 0, 0, 6, 60) + line(TOPMETAL2, 6 + gap, 0, 12 + gap, 60)
                self.assertViolations(shapes, count, "topmetal2")

    def test_topmetal2_short_run(self):
        shapes = line(TOPMETAL2, 0, 0, 6, 60) + line(TOPMETAL2, 10.9, 0, 16.9, 40)
        self.assertViolations(shapes, 0)


# ------------------------------------------------------------------------------
# Netlist match
# ------------------------------------------------------------------------------

class NetlistMatchTest(RulesCase):
    # one gate of 2 um by 69 um, 138 um2
    device = tie(-1.5, 0, -0.5, 2) + nplus(0, 0, 70, 2) + line(GATPOLY, 0.5, -0.5, 69.5, 2.5)

    def run_with(self, netlist):
        path = Path(self.folder.name) / "case.spice"
        path.write_text(netlist)
        return self.run_rules(self.build(self.device), "--top", "case", "--netlist", path)

    def assertMatches(self, netlist):
        done = self.run_with(netlist)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("lu_uncovered_um2 = 101.000", done.stdout)

    def assertRefused(self, netlist, message):
        done = self.run_with(netlist)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("lu_uncovered_um2", done.stdout)
        self.assertIn(message, done.stderr)

    def test_equal_area(self):
        self.assertMatches(".subckt case d g s b\nX0 d g s b sg13_lv_nmos w=2u l=69u\n.ends case\n")

    def test_fingers_and_continuation(self):
        self.assertMatches(".SUBCKT case d g s b\nXM1 d g s b sg13_lv_nmos w=1u\n+ l=69u m=2 $ halves\n.ENDS\n")

    def test_half_area_refused(self):
        self.assertRefused(".subckt case d g s b\nX0 d g s b sg13_lv_nmos w=2u l=34.5u\n.ends\n", "gate area")

    def test_double_area_refused(self):
        self.assertRefused(".subckt case d g s b\nX0 d g s b sg13_lv_nmos w=4u l=69u\n.ends\n", "gate area")

    def test_other_cell_refused(self):
        self.assertRefused(".subckt other d g s b\nX0 d g s b sg13_lv_nmos w=2u l=69u\n.ends\n", "no subcircuit")

    def test_no_device_refused(self):
        self.assertRefused(".subckt case a b\nR1 a b 1k\n.ends\n", "no MOS")

    def test_garbled_value_refused(self):
        self.assertRefused(".subckt case d g s b\nX0 d g s b sg13_lv_nmos w=two l=69u\n.ends\n", "not a number")

    def test_missing_netlist_refused(self):
        done = self.run_rules(self.build(self.device), "--top", "case", "--netlist",
                              Path(self.folder.name) / "none.spice")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("can't read the netlist", done.stderr)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

class BadInputTest(RulesCase):

    def assertFails(self, done, message):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("lu_uncovered_um2", done.stdout)
        self.assertIn(message, done.stderr)

    def test_missing_file(self):
        self.assertFails(self.run_rules(Path(self.folder.name) / "none.gds", "--top", "case"), "can't read")

    def test_garbled_file(self):
        gds = Path(self.folder.name) / "garbled.gds"
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
        self.assertFails(self.run_rules(gds, "--top", "case"), "can't read")

    def test_empty_file(self):
        gds = Path(self.folder.name) / "empty.gds"
        gds.write_bytes(b"")
        self.assertFails(self.run_rules(gds, "--top", "case"), "can't read")

    def test_missing_top_cell(self):
        gds = self.build(tie(0, 0, 1, 2))
        self.assertFails(self.run_rules(gds, "--top", "conquad_core"), "no cell")

    def test_no_activ(self):
        gds = self.build(line(METAL1, 0, 0, 1, 1), anchor=False)
        self.assertFails(self.run_rules(gds, "--top", "case"), "no Activ")

    def test_no_metal(self):
        gds = self.build(tie(0, 0, 1, 2), anchor=False)
        self.assertFails(self.run_rules(gds, "--top", "case"), "no shape on Metal1")


if __name__ == "__main__":
    unittest.main()
