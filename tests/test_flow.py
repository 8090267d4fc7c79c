# ==============================================================================
# test_flow.py : known-answer tests of the flow figures
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "flow" / "figures.py"
sys.path.insert(0, str(FIGURES.parent))

import figures  # noqa: E402
from figures import FlowError  # noqa: E402

# case file for each report that the flow leaves
LAYOUT = {
    "logs/5_2_route.log":                                "flow_route.log",
    "logs/6_report.json":                                "flow_report.json",
    "reports/6_drc_nodensity.lyrdb":                     "flow_drc.lyrdb",
    "reports/6_drc_kit/6_final_conquad_seq_full.lyrdb":  "flow_drc_kit.lyrdb",
    "reports/6_slack_slow.rpt":                          "flow_slack_slow.rpt",
    "reports/6_slack_fast.rpt":                          "flow_slack_fast.rpt",
}


def work_tree(folder, **replace):
    """A flow work folder made of case files; replace maps a report to another case or None."""
    design = Path(folder)
    for report, case in LAYOUT.items():
        case = replace.get(Path(report).stem, case)
        if case is None:
            continue
        kind, name = report.split("/", 1)
        target = design / kind / figures.DESIGN / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    gds = design / "results" / figures.DESIGN / "6_final.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58")
    return design


def run_cli(work):
    done = subprocess.run([sys.executable, str(FIGURES), str(work)], capture_output=True, text=True,
                          env={name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")})
    lines = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
    return done, {name: float(value) for name, value in lines}


# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

class ViolationTest(unittest.TestCase):

    def test_last_router_iteration(self):
        self.assertEqual(figures.route_violations(CASES / "flow_route.log"), 2)

    def test_last_antenna_check(self):
        self.assertEqual(figures.antenna_violations(CASES / "flow_route.log"), 1)

    def test_drc_markers(self):
        self.assertEqual(figures.drc_items(CASES / "flow_drc.lyrdb"), 2)
        self.assertEqual(figures.drc_items(CASES / "flow_drc_kit.lyrdb"), 1)
        self.assertEqual(figures.drc_items(CASES / "flow_drc_clean.lyrdb"), 0)

    def test_garbled_count_fails(self):
        with self.assertRaises(FlowError):
            figures.route_violations(CASES / "flow_route_garbled.log")

    def test_router_that_never_finished_fails(self):
        with self.assertRaises(FlowError):
            figures.route_violations(CASES / "flow_route_cut.log")
        with self.assertRaises(FlowError):
            figures.antenna_violations(CASES / "flow_route_cut.log")

    def test_truncated_or_foreign_drc_report_fails(self):
        with self.assertRaises(FlowError):
            figures.drc_items(CASES / "flow_drc_truncated.lyrdb")
        with self.assertRaises(FlowError):
            figures.drc_items(CASES / "wrdata_rc.sp")

    def test_missing_file_fails(self):
        with self.assertRaises(FlowError):
            figures.route_violations(CASES / "flow_no_such.log")


# ------------------------------------------------------------------------------
# Slacks
# ------------------------------------------------------------------------------

class SlackTest(unittest.TestCase):

    def test_final_report(self):
        setup, hold = figures.report_slacks(CASES / "flow_report.json")
        self.assertAlmostEqual(setup, 49.0687, places=6)
        self.assertAlmostEqual(hold, 0.124, places=6)

    def test_negative_setup_stays_negative(self):
        setup, _ = figures.report_slacks(CASES / "flow_report_negative.json")
        self.assertAlmostEqual(setup, -1.25, places=6)

    def test_one_corner(self):
        self.assertEqual(figures.corner_slacks(CASES / "flow_slack_slow.rpt"), (48.995, 0.2952))
        self.assertEqual(figures.corner_slacks(CASES / "flow_slack_fast_negative.rpt"), (49.6184, -0.0371))

    def test_missing_key_fails(self):
        with self.assertRaises(FlowError):
            figures.report_slacks(CASES / "flow_report_missing_key.json")

    def test_garbled_number_fails(self):
        for case, reader in (("flow_report_garbled.json", figures.report_slacks),
                             ("flow_slack_garbled.rpt", figures.corner_slacks),
                             ("flow_slack_unconstrained.rpt", figures.corner_slacks),
                             ("flow_route.log", figures.corner_slacks)):
            with self.subTest(case=case), self.assertRaises(FlowError):
                reader(CASES / case)

    def test_worst_in_both_orders(self):
        for slacks, least in (([0.2952, 0.1245], 0.1245), ([49.6184, 48.995], 48.995),
                              ([0.1245, -0.0371], -0.0371)):
            with self.subTest(slacks=slacks):
                self.assertEqual(figures.worst(slacks), least)
                self.assertEqual(figures.worst(slacks[::-1]), least)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(FlowError):
            figures.worst([])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class CommandTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_figures(self):
        # setup from the slow corner alone, hold from the two-corner report
        done, values = run_cli(work_tree(self.folder.name))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(),
                         ["violations = 6", "setup_slack_ns = 48.9950", "hold_slack_ns = 0.1240"])

    def test_negative_hold_at_one_corner(self):
        done, values = run_cli(work_tree(self.folder.name, **{"6_slack_fast": "flow_slack_fast_negative.rpt"}))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(values["hold_slack_ns"], -0.0371, places=6)

    def test_clean_run(self):
        done, values = run_cli(work_tree(self.folder.name, **{"6_drc_nodensity": "flow_drc_clean.lyrdb",
                                                              "6_final_conquad_seq_full": "flow_drc_clean.lyrdb"}))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(values["violations"], 3)

    def test_missing_report_fails(self):
        for report in (Path(report).stem for report in LAYOUT):
            with self.subTest(report=report), tempfile.TemporaryDirectory() as folder:
                done, values = run_cli(work_tree(folder, **{report: None}))
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(values, {})
                self.assertIn(report, done.stderr)

    def test_missing_gds_fails(self):
        work = work_tree(self.folder.name)
        (work / "results" / figures.DESIGN / "6_final.gds").unlink()
        done, values = run_cli(work)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(values, {})

    def test_garbled_report_fails(self):
        done, values = run_cli(work_tree(self.folder.name, **{"6_report": "flow_report_garbled.json"}))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(values, {})


if __name__ == "__main__":
    unittest.main()
