# ==============================================================================
# test_iq.py : known-answer tests of the I/Q bench measurements
# ==============================================================================
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import first_order_step, run_cli  # noqa: E402

FREQ = 5e4
T1 = 8e-6
TF = T1 + 28.3333e-6


def iq_record(t, lag_deg=60.0, gain_i=1.0, gain_q=1.0, offset_i=0.0, offset_q=0.0, feed_y=0.0):
    """Outputs of an ideal I/Q pair: 300 mV DC products, then sines from T1.

    y lags x_I by lag_deg and is inverted from TF on; feed_y adds a y
    feedthrough term that the inverted window cancels, as the offsets do.
    """
    k = 0.3 / 0.15 ** 2
    phase = 2 * np.pi * FREQ * (t - T1)
    x_i = np.where(t < T1, 0.15, 0.15 * np.cos(phase))
    x_q = np.where(t < T1, 0.15, 0.15 * np.sin(phase))
    y = np.where(t < TF, 1.0, -1.0) * np.where(t < T1, 0.15, 0.15 * np.cos(phase - math.radians(lag_deg)))
    out_i = gain_i * k * x_i * y + offset_i + feed_y * y
    out_q = gain_q * k * x_q * y + offset_q + feed_y * y
    return np.column_stack([t, out_i, out_q])


class Records(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, header, rows):
        path = Path(self.folder.name) / name
        path.write_text(" ".join(header) + " \n" + "".join(" ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))
        return path


# ------------------------------------------------------------------------------
# Phase and gain match
# ------------------------------------------------------------------------------

class IqPhaseTest(unittest.TestCase):

    def test_known_angles(self):
        for angle in (60.0, 0.3, 89.7, -30.0, 120.0):
            i, q = math.cos(math.radians(angle)), math.sin(math.radians(angle))
            self.assertAlmostEqual(measure.iq_phase(i, -i, q, -q), angle, places=9)

    def test_near_zero_and_ninety_show_swapped_arguments(self):
        # atan2 with its arguments swapped gives 90 - angle
        for angle in (0.3, 89.7):
            i, q = math.cos(math.radians(angle)), math.sin(math.radians(angle))
            self.assertAlmostEqual(measure.iq_phase(i, -i, q, -q), angle, places=9)
            self.assertAlmostEqual(measure.iq_phase(q, -q, i, -i), 90 - angle, places=9)

    def test_offsets_drop_out(self):
        i, q = 0.075, 0.075 * math.sqrt(3)
        self.assertAlmostEqual(measure.iq_phase(i + 0.006, -i + 0.006, q - 0.004, -q - 0.004), 60, places=9)

    def test_single_run_reads_offset(self):
        # the same offsets on one run alone move the angle by degrees
        i, q = 0.075, 0.075 * math.sqrt(3)
        self.assertGreater(abs(math.degrees(math.atan2(q - 0.004, i + 0.006)) - 60), 2)

    def test_zero_fails(self):
        with self.assertRaises(MeasureError):
            measure.iq_phase(0.01, 0.01, -0.02, -0.02)


class GainMatchTest(unittest.TestCase):

    def test_one_percent_either_way(self):
        self.assertAlmostEqual(measure.gain_match(0.303, 0.300), 1.0, places=9)
        self.assertAlmostEqual(measure.gain_match(0.297, 0.300), 1.0, places=9)

    def test_factor_two_and_sign_show(self):
        self.assertAlmostEqual(measure.gain_match(0.6, 0.3), 100, places=9)
        self.assertAlmostEqual(measure.gain_match(-0.3, 0.3), 200, places=9)

    def test_zero_quadrature_fails(self):
        with self.assertRaises(MeasureError):
            measure.gain_match(0.3, 0.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class IqFunctionCommandTest(Records):

    ARGUMENTS = ("--dc", "5.8e-6", "7.8e-6", "--t0", "13e-6", "--inverted", "40e-6", "--period", "20e-6",
                 "--periods", "1")

    def run_case(self, *extra, **case):
        t = np.linspace(0, 60e-6, 60001)
        record = self.write("iq.dat", ["time", "outi", "outq"], iq_record(t, **case))
        return run_cli("iq_function", record, *self.ARGUMENTS, *extra)

    def test_ideal_pair(self):
        done, figures = self.run_case()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["dc_i_mv"], 300, delta=0.01)
        self.assertAlmostEqual(figures["average_i_mv"], 75, delta=0.01)
        self.assertAlmostEqual(figures["average_q_mv"], 75 * math.sqrt(3), delta=0.01)
        self.assertLess(figures["error_pct"], 0.01)
        self.assertAlmostEqual(figures["phase_deg"], 60, delta=0.01)

    def test_phase_error_free_of_offset_and_feedthrough(self):
        done, figures = self.run_case(lag_deg=60.4, offset_i=0.006, offset_q=-0.004, feed_y=0.02)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["phase_error_deg"], 0.4, delta=0.01)

    def test_worse_channel_in_both_orders(self):
        # a lag of 62 degrees errs more on I, one of 58 degrees too
        for lag in (62.0, 58.0):
            done, figures = self.run_case(lag_deg=lag)
            expected_i = abs(math.cos(math.radians(lag)) / 0.5 - 1) * 100
            expected_q = abs(math.sin(math.radians(lag)) / math.sin(math.radians(60)) - 1) * 100
            self.assertAlmostEqual(figures["error_i_pct"], expected_i, delta=0.01)
            self.assertAlmostEqual(figures["error_q_pct"], expected_q, delta=0.01)
            self.assertAlmostEqual(figures["error_pct"], max(expected_i, expected_q), delta=0.01)
        # an offset on Q alone picks Q, one on I alone picks I
        done, figures = self.run_case(offset_q=0.0052)
        self.assertAlmostEqual(figures["error_q_pct"], figures["error_pct"], delta=1e-9)
        self.assertGreater(figures["error_q_pct"], figures["error_i_pct"])
        done, figures = self.run_case(offset_i=0.0030)
        self.assertAlmostEqual(figures["error_i_pct"], figures["error_pct"], delta=1e-9)
        self.assertGreater(figures["error_i_pct"], figures["error_q_pct"])

    def test_swapped_outputs_show(self):
        done, figures = self.run_case("--i", "outq", "--q", "outi")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["phase_error_deg"], -30, delta=0.01)

    def test_bad_input_fails(self):
        t = np.linspace(0, 60e-6, 60001)
        only_i = self.write("only_i.dat", ["time", "outi"], iq_record(t)[:, :2])
        short = self.write("short.dat", ["time", "outi", "outq"], iq_record(t[:50000]))
        overlapping = ("--dc", "5.8e-6", "7.8e-6", "--t0", "13e-6", "--inverted", "30e-6", "--period", "20e-6",
                       "--periods", "1")
        full = self.write("full.dat", ["time", "outi", "outq"], iq_record(t))
        cases = [(record, *self.ARGUMENTS) for record in (CASES / "missing.dat", CASES / "garbled_line.dat", only_i, short)]
        cases.append((full, *overlapping))
        for arguments in cases:
            with self.subTest(str(arguments[0])):
                done, figures = run_cli("iq_function", *arguments)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})


class IqMatchCommandTest(Records):

    def test_match_from_sweeps(self):
        y = np.linspace(-0.15, 0.15, 13)
        record = self.write("sweep.dat", ["v-sweep", "outi", "outq"],
                            np.column_stack([y, 2.02 * y + 0.007, 2.0 * y - 0.004]))
        done, figures = run_cli("iq_match", record)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["match_pct"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["fullscale_i_mv"], 303, delta=1e-6)
        self.assertAlmostEqual(figures["fullscale_q_mv"], 300, delta=1e-6)

    def test_inverted_channel_shows(self):
        y = np.linspace(-0.15, 0.15, 13)
        record = self.write("sweep.dat", ["v-sweep", "outi", "outq"], np.column_stack([y, -2.0 * y, 2.0 * y]))
        done, figures = run_cli("iq_match", record)
        self.assertAlmostEqual(figures["match_pct"], 200, delta=1e-6)

    def test_bad_input_fails(self):
        y = np.linspace(-0.15, 0.15, 13)
        no_q = self.write("no_q.dat", ["v-sweep", "outi"], np.column_stack([y, 2.0 * y]))
        flat = self.write("flat.dat", ["v-sweep", "outi", "outq"], np.column_stack([y, 2.0 * y, 0 * y]))
        for record in (no_q, flat, CASES / "garbled_line.dat", CASES / "missing.dat"):
            with self.subTest(str(record)):
                done, figures = run_cli("iq_match", record)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})


class IqWakeupCommandTest(Records):

    def record(self, tau_i, tau_q):
        t = np.linspace(0, 12e-6, 12001)
        out_i = first_order_step(t, 1e-6, 0.0, 0.15, tau_i)
        out_q = first_order_step(t, 1e-6, 0.0, 0.26, tau_q)
        rdy = np.clip((t - 3.45e-6) / 0.1e-6, 0, 1) * 1.2 - 0.6
        return self.write("wakeup.dat", ["time", "outi", "outq", "rdy"], np.column_stack([t, out_i, out_q, rdy]))

    def test_worst_output_in_both_orders(self):
        for tau_i, tau_q in ((0.4e-6, 0.6e-6), (0.6e-6, 0.4e-6)):
            done, figures = run_cli("iq_wakeup", self.record(tau_i, tau_q), "--t0", "1e-6")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["time_us"], 0.6 * math.log(100), delta=3e-3)
            self.assertAlmostEqual(figures["error_at_ready_pct"], 100 * math.exp(-2.5 / 0.6), delta=2e-3)
            self.assertAlmostEqual(min(figures["time_outi_us"], figures["time_outq_us"]), 0.4 * math.log(100),
                                   delta=3e-3)

    def test_bad_input_fails(self):
        record = self.record(0.4e-6, 0.6e-6)
        for arguments in ((record, "--t0", "1e-6", "--outputs", "outi", "outx"),
                          (CASES / "garbled_line.dat", "--t0", "1e-6"),
                          (record, "--t0", "1e-6", "--ready", "ready")):
            with self.subTest(str(arguments)):
                done, figures = run_cli("iq_wakeup", *arguments)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
