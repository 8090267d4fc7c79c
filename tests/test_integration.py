# ==============================================================================
# test_integration.py : tests of the integrator record script
# ==============================================================================
import contextlib
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import integration  # noqa: E402
from integration import RecordError  # noqa: E402

VALUES = """row,where,value,unit,netlist
range_error,fast vdd=1.08 xcm=0.8,0.0271516,%,schematic
range_error,fast vdd=1.08 xcm=0.85,0.102679,%,schematic
offset_nominal,typ,-0.00012,mV,schematic
offset_sample,typ sample 1,-0.379941,mV,schematic
offset_sample,typ sample 2,7.28864,mV,schematic
load_cm_out_pm,slow cload=3.125e-12,52.5,deg,schematic
"""


# ------------------------------------------------------------------------------
# signoff's records
# ------------------------------------------------------------------------------

class ParseValuesTest(unittest.TestCase):

    def test_values_by_row_and_where(self):
        values = integration.parse_values(VALUES)
        self.assertEqual(len(values), 6)
        self.assertEqual(values[("range_error", "fast vdd=1.08 xcm=0.8")], 0.0271516)
        self.assertEqual(values[("offset_sample", "typ sample 2")], 7.28864)

    def test_garbled_or_missing_fails(self):
        header = "row,where,value,unit,netlist\n"
        cases = {
            "no header": "range_error,typ,0.1,%,schematic\n",
            "empty": "",
            "word for a value": header + "range_error,typ,abc,%,schematic\n",
            "empty value": header + "range_error,typ,,%,schematic\n",
            "short line": header + "range_error,typ\n",
            "NaN": header + "range_error,typ,nan,%,schematic\n",
            "no where": header + "range_error,,0.1,%,schematic\n",
            "twice": header + "range_error,typ,0.1,%,schematic\nrange_error,typ,0.2,%,schematic\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(RecordError):
                integration.parse_values(text)


class ParseWhereTest(unittest.TestCase):

    def test_forms(self):
        self.assertEqual(integration.parse_where("fast vdd=1.08 xcm=0.8"), ("fast", {"vdd": 1.08, "xcm": 0.8}, None))
        self.assertEqual(integration.parse_where("typ sample 3"), ("typ", {}, 3))
        self.assertEqual(integration.parse_where("typ temp=-40"), ("typ", {"temp": -40.0}, None))
        self.assertEqual(integration.parse_where("slow cload=3.125e-12 sample 12"),
                         ("slow", {"cload": 3.125e-12}, 12))

    def test_garbled_fails(self):
        for where in ("", "typ xcm", "typ xcm=abc", "typ =0.8", "typ sample", "typ sample x",
                      "typ sample 1 sample 2", "typ, mean of 40 samples"):
            with self.subTest(where), self.assertRaises(RecordError):
                integration.parse_where(where)


class RunTest(unittest.TestCase):

    def run_of(self, text=""):
        return integration.Run(["signoff", "sim"], "label", "inrange", text, integration.parse_values(VALUES))

    def test_value_by_conditions(self):
        run = self.run_of()
        self.assertEqual(run.value("range_error", "fast", {"vdd": 1.08, "xcm": 0.800}), 0.0271516)
        self.assertEqual(run.value("range_error", "fast", {"xcm": 0.85, "vdd": 1.08}), 0.102679)
        self.assertEqual(run.value("load_cm_out_pm", "slow", {"cload": 3.125 * 1e-12}), 52.5)

    def test_nominal_and_samples_kept_apart(self):
        run = self.run_of()
        self.assertEqual(run.value("offset_nominal", "typ"), -0.00012)
        self.assertEqual(run.samples("offset_sample", "typ", 2), [-0.379941, 7.28864])
        with self.assertRaises(RecordError):
            run.value("offset_sample", "typ")
        with self.assertRaises(RecordError):
            run.samples("offset_sample", "typ", 3)

    def test_missing_value_names_the_reason(self):
        text = ("inrange fast vdd=1.08 xcm=0.9: the post of bench inrange exited with 1: no column\n"
                "inrange fast vdd=1.08 xcm=0.8: error_pct=0.027\n")
        run = self.run_of(text)
        for at in ({"vdd": 1.08, "xcm": 0.9}, {"xcm": 0.8}, {"vdd": 1.08, "xcm": 0.8, "ycm": 0.68}):
            with self.subTest(at), self.assertRaises(RecordError) as caught:
                run.value("range_error", "fast", at)
        with self.assertRaises(RecordError) as caught:
            run.value("range_error", "fast", {"vdd": 1.08, "xcm": 0.9})
        self.assertIn("exited with 1", str(caught.exception))
        with self.assertRaises(RecordError):
            run.value("range_error", "slow", {"vdd": 1.08, "xcm": 0.8})


class FailureReasonTest(unittest.TestCase):

    def test_run_line_then_verdict_then_nothing(self):
        text = "inrange typ xcm=0.8: ngspice stopped\nSIGNOFF ERROR: bad\n"
        self.assertEqual(integration.failure_reason(text, "inrange", "typ xcm=0.8"), "ngspice stopped")
        self.assertEqual(integration.failure_reason(text, "inrange", "typ xcm=0.9"), "SIGNOFF ERROR: bad")
        self.assertIn("nothing", integration.failure_reason("", "inrange", "typ"))


class SimulateTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / integration.RUNS).mkdir(parents=True)

    def tearDown(self):
        self.folder.cleanup()

    def fake(self, csv_text, stdout):
        def run(command, **_):
            out = self.root / command[command.index("--out") + 1]
            if csv_text is not None:
                (out / "spec").mkdir(parents=True)
                (out / "spec" / "values.csv").write_text(csv_text)
            return subprocess.CompletedProcess(command, 1, stdout, "")
        return run

    def test_command_and_values(self):
        with mock.patch.object(integration, "ROOT", self.root), contextlib.redirect_stdout(io.StringIO()), \
                mock.patch.object(integration.subprocess, "run", self.fake(VALUES, "ok\n")):
            run = integration.simulate("inrange", "fast", "range_x_fast", {"vdd": ["1.08"], "xcm": ["0.800", "0.850"]})
        self.assertEqual(run.command[:6], ["signoff", "sim", integration.CONFIG, "inrange", "--corner", "fast"])
        self.assertIn("--at", run.command)
        self.assertIn("xcm=0.800,0.850", run.command)
        self.assertEqual(run.value("range_error", "fast", {"vdd": 1.08, "xcm": 0.8}), 0.0271516)
        self.assertEqual((self.root / integration.RUNS / "range_x_fast.log").read_text(), "ok\n")

    def test_run_without_values_fails_on_asking(self):
        text = "SIGNOFF ERROR: the deck of bench offset asks for statistical models\n"
        with mock.patch.object(integration, "ROOT", self.root), contextlib.redirect_stdout(io.StringIO()), \
                mock.patch.object(integration.subprocess, "run", self.fake(None, text)):
            run = integration.simulate("offset", "typ", "offset_typ", samples=40)
        self.assertEqual(run.command[-2:], ["--samples", "40"])
        with self.assertRaises(RecordError) as caught:
            run.value("offset_nominal", "typ")
        self.assertIn("statistical models", str(caught.exception))

    def test_garbled_values_fail(self):
        with mock.patch.object(integration, "ROOT", self.root), contextlib.redirect_stdout(io.StringIO()), \
                mock.patch.object(integration.subprocess, "run", self.fake("row,where,value\nx,typ,abc\n", "")):
            with self.assertRaises(RecordError):
                integration.simulate("offset", "typ", "offset_typ")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

class CommonModesTest(unittest.TestCase):

    def test_project_file_and_garbled(self):
        self.assertEqual(integration.common_modes(ROOT / "benches" / "commonmode.inc"), {"x": 0.85, "y": 0.68})
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "commonmode.inc"
            path.write_text(".param xcm=0.9 ycm=0.7\n")
            self.assertEqual(integration.common_modes(path), {"x": 0.9, "y": 0.7})
            for text in (".param xcm=0.9\n", ".param xcm=0.9 ycm={a}\n", "* no parameters\n"):
                path.write_text(text)
                with self.subTest(text), self.assertRaises(RecordError):
                    integration.common_modes(path)
        with self.assertRaises(OSError):
            integration.common_modes(ROOT / "benches" / "missing.inc")


class RangeGridTest(unittest.TestCase):

    def test_x_and_y_grids(self):
        levels, nominal = integration.range_grid(0.85, 14, 0.025, 1.08, 0.075)
        self.assertEqual((levels[0], levels[nominal], levels[-1], len(levels)), (0.5, 0.85, 1.0, 21))
        levels, nominal = integration.range_grid(0.68, 10, 0.025, 1.08, 0.075)
        self.assertEqual((levels[0], levels[nominal], levels[-1], len(levels)), (0.43, 0.68, 1.005, 24))
        self.assertTrue(all(math.isclose(second - first, 0.025) for first, second in zip(levels, levels[1:])))

    def test_bad_grid_fails(self):
        for arguments in ((1.02, 4, 0.025, 1.08, 0.075), (0.85, 0, 0.025, 1.08, 0.075), (0.85, 4, 0, 1.08, 0.075)):
            with self.subTest(arguments), self.assertRaises(RecordError):
                integration.range_grid(*arguments)


class CommonModeRangeTest(unittest.TestCase):

    def test_contiguous_run_around_nominal(self):
        passes = [False, True, True, True, False, True]
        self.assertEqual(integration.common_mode_range(passes, 2), (1, 3))
        self.assertEqual(integration.common_mode_range(passes, 5), (5, 5))
        self.assertEqual(integration.common_mode_range([True] * 4, 1), (0, 3))

    def test_failing_nominal_fails(self):
        with self.assertRaises(RecordError):
            integration.common_mode_range([True, False, True], 1)
        with self.assertRaises(RecordError):
            integration.common_mode_range([True, True], 2)

    def test_in_range_bounds(self):
        self.assertTrue(integration.in_range(1.0, 30.0))
        self.assertFalse(integration.in_range(1.01, 100.0))
        self.assertFalse(integration.in_range(0.1, 29.9))
        self.assertFalse(integration.in_range(0.1, -50.0))


class LeastGroupTest(unittest.TestCase):

    def test_least_in_both_orders(self):
        self.assertEqual(integration.least_group({"sink": 43.1, "triode": 31.6}, 31.6), ("triode", 31.6))
        self.assertEqual(integration.least_group({"triode": 31.6, "sink": 43.1}, 31.6), ("triode", 31.6))
        self.assertEqual(integration.least_group({"sink": -12.0, "triode": 8.6}, -12.0), ("sink", -12.0))

    def test_disagreeing_least_fails(self):
        with self.assertRaises(RecordError):
            integration.least_group({"sink": 43.1, "triode": 31.6}, 15.8)

    def test_failed_checks_words(self):
        step = {"error": 1.04, "margin": 8.6, "group": "triode"}
        self.assertEqual(integration.failed_checks(step), "linearity 1.04 % and triode devices 8.6 mV")
        self.assertEqual(integration.failed_checks(dict(step, error=0.5)), "triode devices 8.6 mV")
        self.assertEqual(integration.failed_checks(dict(step, margin=40.0)), "linearity 1.04 %")


class LoadBracketTest(unittest.TestCase):
    loads = [1, 2, 3, 4, 5]

    def test_bracket(self):
        self.assertEqual(integration.load_bracket(self.loads, [60, 56, 50, 44, 40], 45), (2, 3))
        self.assertEqual(integration.load_bracket(self.loads, [60, 45, 44.9, 40, 30], 45), (1, 2))

    def test_undecidable_fails(self):
        cases = {
            "first load fails": (self.loads, [44, 40, 35, 30, 25]),
            "every load passes": (self.loads, [70, 65, 60, 55, 50]),
            "holds again": (self.loads, [60, 44, 46, 40, 30]),
            "not ascending": ([1, 3, 2, 4, 5], [60, 56, 50, 44, 40]),
            "lengths differ": (self.loads, [60, 56, 50]),
        }
        for name, (loads, margins) in cases.items():
            with self.subTest(name), self.assertRaises(RecordError):
                integration.load_bracket(loads, margins, 45)


class SpreadTest(unittest.TestCase):

    def test_known_answer_in_both_orders(self):
        # mean 5, squared deviations sum to 32 over 7 degrees of freedom
        values = [2, 4, 4, 4, 5, 5, 7, 9]
        mean, sigma, index, largest = integration.spread(values)
        self.assertAlmostEqual(mean, 5, places=12)
        self.assertAlmostEqual(sigma, math.sqrt(32 / 7), places=12)
        self.assertEqual((index, largest), (7, 9))
        mean, sigma, index, largest = integration.spread(values[::-1])
        self.assertEqual((index, largest), (0, 9))
        self.assertAlmostEqual(sigma, math.sqrt(32 / 7), places=12)

    def test_worst_keeps_its_sign(self):
        for values in ([3.0, -9.0, 5.0], [-9.0, 5.0, 3.0]):
            _, _, index, largest = integration.spread(values)
            self.assertEqual(largest, -9.0)
            self.assertEqual(values[index], -9.0)
        _, sigma, _, _ = integration.spread([2 * value for value in [2, 4, 4, 4, 5, 5, 7, 9]])
        self.assertAlmostEqual(sigma, 2 * math.sqrt(32 / 7), places=12)

    def test_too_few_fails(self):
        with self.assertRaises(RecordError):
            integration.spread([1.0])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class RecordTest(unittest.TestCase):

    def test_undecided_item_is_written_and_fails(self):
        def decided():
            section = integration.Section("Decided", "An item.")
            section.lines = ["| a |", "|---|", "| 1 |"]
            section.runs = ["signoff sim benches/integration.toml offset --corner typ"]
            return section

        def undecided():
            raise RecordError("no offset_nominal at typ in run offset_typ: ngspice stopped")

        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(integration, "ITEMS", {"offset": decided, "load": undecided}), \
                mock.patch.object(integration, "RUNS", Path(folder) / "runs"), \
                mock.patch.object(integration, "commit_state", lambda: ("abc1234", [])):
            out = Path(folder) / "record.md"
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
                status = integration.main(["--out", str(out)])
            text = out.read_text()
        self.assertEqual(status, 1)
        self.assertIn("Not decided: load.", text)
        self.assertIn("Not decided: no offset_nominal at typ in run offset_typ: ngspice stopped", text)
        self.assertIn("## 2. Decided", text)
        self.assertIn("    signoff sim benches/integration.toml offset --corner typ", text)
        self.assertIn("generated by make integration", text.splitlines()[1])

    def test_all_decided_passes(self):
        def decided():
            return integration.Section("Decided", "An item.", runs=["signoff sim x"])

        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(integration, "ITEMS", {"offset": decided}), \
                mock.patch.object(integration, "RUNS", Path(folder) / "runs"), \
                mock.patch.object(integration, "commit_state", lambda: ("abc1234", ["benches/offset.sp"])):
            out = Path(folder) / "record.md"
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(integration.main(["--out", str(out)]), 0)
            text = out.read_text()
        self.assertIn("Every item is decided.", text)
        self.assertIn("commit abc1234 with uncommitted changes to benches/offset.sp", text)


if __name__ == "__main__":
    unittest.main()
