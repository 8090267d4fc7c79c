# ==============================================================================
# test_records.py : tests of the trade study and crossings scripts
# ==============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import trade  # noqa: E402
from integration import RecordError, Run  # noqa: E402
from trade import TradeError  # noqa: E402

NETLIST = """* test
XMT1 D1 XP VSS VSS sg13_lv_nmos w=14u l=70u ng=1   $ triode
XMT2 D2 XN VSS VSS sg13_lv_nmos w=14u l=70u ng=1   $ triode
XMT10 D3 XN VSS VSS sg13_lv_nmos w=14u l=70u ng=1  $ name with XMT1 as prefix
"""

DIVIDER = """XMDN  DB  EN  VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XR4   DT    VSREF VSS rppd w=1u l=92u b=0
XR3   VSREF VOCM  VSS rppd w=1u l=92u b=0
XR2   VOCM  R1    VSS rppd w=1u l=92u b=0
XR1   R1    DB    VSS rppd w=1u l=92u b=0
* wire estimates
"""


# ------------------------------------------------------------------------------
# Netlist edits
# ------------------------------------------------------------------------------

class ResizeTest(unittest.TestCase):

    def test_named_lines_only(self):
        text = trade.resize(NETLIST, ["XMT1"], w="10u", l="54u")
        lines = text.split("\n")
        self.assertIn("w=10u l=54u ng=1", lines[1])
        self.assertIn("w=14u l=70u", lines[2])
        self.assertIn("w=14u l=70u", lines[3])

    def test_missing_instance_fails(self):
        with self.assertRaises(TradeError):
            trade.resize(NETLIST, ["XMT4"], w="10u")

    def test_missing_key_fails(self):
        with self.assertRaises(TradeError):
            trade.resize(NETLIST, ["XMT1"], nf="2")


class DividerTest(unittest.TestCase):

    def taps(self, text):
        """Node at the top of each unit, from the bottom up."""
        rows = [line.split() for line in text.split("\n") if line.startswith("XR")]
        return [row[1] for row in sorted(rows, key=lambda row: int(row[0][2:]))]

    def test_two_thirds(self):
        text = trade.divider(DIVIDER, 12, 8)
        taps = self.taps(text)
        self.assertEqual(len(taps), 12)
        self.assertEqual(taps.index("VOCM") + 1, 6)
        self.assertEqual(taps.index("VSREF") + 1, 8)
        self.assertEqual(taps[-1], "DT")
        self.assertTrue(text.startswith("XMDN"))
        self.assertTrue(text.rstrip().endswith("* wire estimates"))

    def test_odd_count_or_low_tap_fails(self):
        for units, tap in ((11, 8), (12, 6), (12, 12)):
            with self.subTest(units=units, tap=tap), self.assertRaises(TradeError):
                trade.divider(DIVIDER, units, tap)


# ------------------------------------------------------------------------------
# Figures from run logs
# ------------------------------------------------------------------------------

class ReadFiguresTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def run_folder(self, name, run_log, post_log=None):
        folder = self.root / name
        folder.mkdir()
        (folder / "run.log").write_text(run_log)
        if post_log is not None:
            (folder / "post.log").write_text(post_log)
        return folder

    def test_values_of_each_run(self):
        first = self.run_folder("slow_sample_1", "Note: x\nsupply_ua = 2.1e+02\n", "offset_mv = -3.5\npass = 1\n")
        second = self.run_folder("slow_sample_2", "supply_ua = 2.2e+02\n", "offset_mv = 4.5\npass = 0\n")
        figures = trade.read_figures([first, second])
        self.assertEqual(figures["supply_ua"], [210.0, 220.0])
        self.assertEqual(figures["offset_mv"], [-3.5, 4.5])
        self.assertEqual(figures["pass"], [1.0, 0.0])

    def test_garbled_or_missing_fails(self):
        garbled = self.run_folder("typ", "supply_ua = abc\n")
        with self.assertRaises(TradeError):
            trade.read_figures([garbled])
        empty = self.root / "fast"
        empty.mkdir()
        with self.assertRaises(TradeError):
            trade.read_figures([empty])
        with self.assertRaises(TradeError):
            trade.read_figures([])


class SampleSigmaTest(unittest.TestCase):

    def test_known_answer(self):
        # mean 5, squared deviations sum to 32 over 7 degrees of freedom
        values = [2, 4, 4, 4, 5, 5, 7, 9]
        self.assertAlmostEqual(trade.sample_sigma(values, 8), (32 / 7) ** 0.5, places=12)
        self.assertAlmostEqual(trade.sample_sigma([2 * value for value in values], 8), 2 * (32 / 7) ** 0.5, places=12)

    def test_wrong_count_fails(self):
        with self.assertRaises(TradeError):
            trade.sample_sigma([1.0, 2.0, 3.0], 40)


class TableTest(unittest.TestCase):

    def row(self, name, follower, sink):
        row = {key: 1.0 for key, _, _ in trade.SUMMARY if key not in ("name", "margin_core")}
        row.update(name=name, mf_typ=follower, mf_fast_1v08=follower + 5, ms_slow=sink, ma_fast_1v08=-90.0,
                   mo_typ=-80.0)
        return row

    def test_least_core_margin_skips_loop_pairs(self):
        # the loop pairs' -90 and -80 mV belong to other blocks and are left out
        for rows in ([self.row("A", 63.0, 107.0), self.row("B", 120.0, 41.0)],
                     [self.row("B", 120.0, 41.0), self.row("A", 63.0, 107.0)]):
            lines = trade.table(rows).splitlines()
            column = lines[0].split(" | ").index("Least core margin (mV)")
            found = {line.split(" | ")[0].strip("| "): line.split(" | ")[column] for line in lines[2:]}
            self.assertEqual(found, {"A": "63", "B": "41"})

    def test_missing_figure_fails(self):
        row = self.row("A", 63.0, 107.0)
        del row["noise_typ"]
        with self.assertRaises(KeyError):
            trade.table([row])


# ------------------------------------------------------------------------------
# Crossing verdicts
# ------------------------------------------------------------------------------

class ParseRowsTest(unittest.TestCase):

    OUTPUT = """stability ss_1v08_cold_bcs: diff_pm_deg=82.6, cm_out_pm_deg=44.1
row stability_diff, met on the schematic: 82.649 deg (at least 60) at ss_1v08_cold_bcs
row stability_cm_out, missed on the schematic: 44.1 deg (at least 45) at ss_1v08_cold_bcs
row stability_cm_out, met on the schematic: 52 deg (at least 45) at typ
Not a sign-off.
"""

    def test_rows_of_the_corner(self):
        rows = crossings.parse_rows(self.OUTPUT, "stability", "ss_1v08_cold_bcs")
        self.assertEqual(rows, [("stability_diff", "met on the schematic", "82.649 deg (at least 60)"),
                                ("stability_cm_out", "missed on the schematic", "44.1 deg (at least 45)")])

    def test_corner_bound_rows_are_left_out(self):
        rows = crossings.parse_rows(self.OUTPUT, "stability", "ss_1v08_cold_bcs", skip={"stability_cm_out"})
        self.assertEqual([row[0] for row in rows], ["stability_diff"])

    def test_no_rows_is_recorded_as_failed(self):
        rows = crossings.parse_rows("SIGNOFF ERROR: deck missing\n", "wakeup", "ff_1v08_hot_wcs")
        self.assertEqual(rows, [("wakeup", "failed to run", "SIGNOFF ERROR: deck missing")])
        rows = crossings.parse_rows(self.OUTPUT, "stability", "ss_1v08_cold_bcs",
                                    skip={"stability_diff", "stability_cm_out"})
        self.assertEqual(rows[-1][1], "failed to run")

    def test_corner_bound_rows_of_the_configuration(self):
        names = crossings.corner_bound_rows([ROOT / "signoff" / "conquad.limits.toml"])
        self.assertIn("function_typ", names)
        self.assertIn("powerdown", names)
        self.assertNotIn("linearity", names)


# ------------------------------------------------------------------------------
# Wake-up mismatch samples
# ------------------------------------------------------------------------------

NEWTON_LOG = """Note: No compatibility mode selected!
Circuit: * wakeup
time_us = 1.9
"""

TRANSIENT_OP_LOG = """Note: No compatibility mode selected!
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""

GMIN_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
"""

SINGULAR_LOG = """Note: Starting dynamic gmin stepping
OSDI(debug) n.xdut.xr1: WARNING: V(i1,c) voltage is greater than specified by vmax
Warning: singular matrix:  check node xdut.xana.xch.xota.nf1
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
"""


class OperatingPointTest(unittest.TestCase):

    def test_each_way(self):
        self.assertEqual(crossings.operating_point(NEWTON_LOG), "Newton's method")
        self.assertEqual(crossings.operating_point(GMIN_LOG), "true gmin stepping")
        self.assertEqual(crossings.operating_point(TRANSIENT_OP_LOG), "transient op")
        self.assertEqual(crossings.operating_point("Note: Starting source stepping\n"), "source stepping")

    def test_none_found(self):
        self.assertIsNone(crossings.operating_point(SINGULAR_LOG))
        self.assertIsNone(crossings.operating_point(GMIN_LOG + "Warning: True gmin stepping failed\n"))
        self.assertIsNone(crossings.operating_point(""))

    def test_reason(self):
        self.assertEqual(crossings.log_reason(SINGULAR_LOG),
                         "Warning: singular matrix:  check node xdut.xana.xch.xota.nf1")
        self.assertEqual(crossings.log_reason(GMIN_LOG + "Warning: True gmin stepping failed\n"),
                         "Warning: True gmin stepping failed")
        self.assertEqual(crossings.log_reason("nothing here\n"), "the run log gives no error line")


class SampleRowsTest(unittest.TestCase):
    CORNER = "ss_1v32_cold_wcs"

    def run_of(self, drop=()):
        values = {("wakeup", self.CORNER): 1.893, ("ready_settled", self.CORNER): 0.065}
        for sample, (time_us, error) in enumerate([(1.908, 0.064), (1.912, 0.081), (1.899, 0.056)], start=1):
            values[("wakeup_sample", f"{self.CORNER} sample {sample}")] = time_us
            values[("ready_settled_sample", f"{self.CORNER} sample {sample}")] = error
        for key in drop:
            del values[key]
        return Run(["signoff", "sim"], "wakeup_samples", "wakeup", "", values)

    def logs(self, **special):
        logs = {None: TRANSIENT_OP_LOG, 1: TRANSIENT_OP_LOG, 2: NEWTON_LOG, 3: TRANSIENT_OP_LOG}
        logs.update({int(key[1:]): text for key, text in special.items()})
        return logs

    def test_rows_and_summary(self):
        rows, failures = crossings.sample_rows(self.run_of(), self.CORNER, 3, self.logs())
        self.assertEqual(failures, [])
        self.assertEqual(rows[0], ("nominal", "transient op", 1.893, 0.065))
        self.assertEqual(rows[2], ("2", "Newton's method", 1.912, 0.081))
        summary = crossings.sample_summary(rows)
        self.assertTrue(summary.startswith("Every one of the 3 samples converged."))
        self.assertIn("transient op in 2 of 3 and Newton's method in 1 of 3", summary)
        self.assertIn("1.899 to 1.912 us", summary)
        self.assertIn("0.081 % (sample 2)", summary)
        self.assertIn("| 2 | Newton's method | 1.912 us | 0.081 % |", crossings.sample_table(rows))

    def test_worst_error_in_either_order(self):
        rows = [("1", "transient op", 1.9, 0.090), ("2", "transient op", 1.9, 0.050)]
        self.assertIn("0.090 % (sample 1)", crossings.sample_summary(rows))
        rows = [("1", "transient op", 1.9, 0.050), ("2", "transient op", 1.9, 0.090)]
        self.assertIn("0.090 % (sample 2)", crossings.sample_summary(rows))

    def test_failed_sample_is_named(self):
        drop = [("wakeup_sample", f"{self.CORNER} sample 3"), ("ready_settled_sample", f"{self.CORNER} sample 3")]
        rows, failures = crossings.sample_rows(self.run_of(drop), self.CORNER, 3, self.logs(s3=SINGULAR_LOG))
        self.assertEqual(failures, ["sample 3: Warning: singular matrix:  check node xdut.xana.xch.xota.nf1"])
        self.assertEqual(rows[3], ("3", None, None, None))
        self.assertIn("| 3 | not found | no value | no value |", crossings.sample_table(rows))
        self.assertTrue(crossings.sample_summary(rows).startswith(
            "2 of the 3 samples converged, and sample 3 did not."))

    def test_figures_without_operating_point_fail(self):
        rows, failures = crossings.sample_rows(self.run_of(), self.CORNER, 3, self.logs(s1=""))
        self.assertEqual(len(failures), 1)
        self.assertTrue(failures[0].startswith("sample 1:"))
        self.assertIsNone(rows[1][2])

    def test_missing_nominal_fails(self):
        rows, failures = crossings.sample_rows(self.run_of([("wakeup", self.CORNER)]), self.CORNER, 3, self.logs())
        self.assertTrue(failures[0].startswith("the nominal run:"))

    def test_no_samples_fails(self):
        with self.assertRaises(RecordError):
            crossings.sample_summary([("nominal", "transient op", 1.9, 0.06)])


if __name__ == "__main__":
    unittest.main()
