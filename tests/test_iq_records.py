# ==============================================================================
# test_iq_records.py : tests of the I/Q phase and crosstalk records
# ==============================================================================
import math
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import iq_records  # noqa: E402
import measure  # noqa: E402
from integration import RecordError, Run  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_iq import Records  # noqa: E402
from test_measure import run_cli  # noqa: E402

FREQ = 5e4
TF = 28.3333e-6
PHASE_ARGUMENTS = ("--t0", "5e-6", "--inverted", "32e-6", "--period", "20e-6", "--periods", "1")


def ready_record(t, lag_deg=60.0, gain_i=1.0, gain_q=1.0, offset_i=0.0, offset_q=0.0, feed_y=0.0):
    """Outputs of an ideal I/Q pair whose sines start at t = 0, with y inverted from TF on."""
    k = 0.3 / 0.15 ** 2
    phase = 2 * np.pi * FREQ * t
    x_i, x_q = 0.15 * np.cos(phase), 0.15 * np.sin(phase)
    y = np.where(t < TF, 1.0, -1.0) * 0.15 * np.cos(phase - math.radians(lag_deg))
    out_i = gain_i * k * x_i * y + offset_i + feed_y * y
    out_q = gain_q * k * x_q * y + offset_q + feed_y * y
    return np.column_stack([t, out_i, out_q])


# ------------------------------------------------------------------------------
# measure.py iq_phase
# ------------------------------------------------------------------------------

class IqPhaseCommandTest(Records):

    def run_case(self, *extra, **case):
        t = np.linspace(0, 52e-6, 52001)
        record = self.write("ready.dat", ["time", "outi", "outq"], ready_record(t, **case))
        return run_cli("iq_phase", record, *PHASE_ARGUMENTS, *extra)

    def test_ideal_pair(self):
        done, figures = self.run_case()
        self.assertEqual(done.returncode, 0, done.stderr)
        # half of 300 mV times cos 60 and sin 60
        self.assertAlmostEqual(figures["i_mv"], 75, delta=0.01)
        self.assertAlmostEqual(figures["q_mv"], 75 * math.sqrt(3), delta=0.01)
        self.assertAlmostEqual(figures["phase_deg"], 60, delta=0.005)
        self.assertAlmostEqual(figures["phase_error_deg"], 0, delta=0.005)

    def test_known_lag_either_side(self):
        for lag, error in ((60.25, 0.25), (59.75, -0.25)):
            done, figures = self.run_case(lag_deg=lag)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["phase_error_deg"], error, delta=0.005)

    def test_offsets_and_feedthrough_drop_out(self):
        done, figures = self.run_case(lag_deg=60.4, offset_i=0.006, offset_q=-0.004, feed_y=0.02)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["phase_error_deg"], 0.4, delta=0.005)

    def test_gain_factor_two_shows(self):
        # Q twice as large: atan2(2 sin 60, cos 60) = 73.9 deg
        done, figures = self.run_case(gain_q=2.0)
        self.assertAlmostEqual(figures["phase_error_deg"], math.degrees(math.atan(2 * math.sqrt(3))) - 60,
                               delta=0.005)

    def test_swapped_outputs_and_sign_show(self):
        done, figures = self.run_case("--i", "outq", "--q", "outi")
        self.assertAlmostEqual(figures["phase_error_deg"], -30, delta=0.005)
        done, figures = self.run_case(gain_q=-1.0)
        self.assertAlmostEqual(figures["phase_error_deg"], -120, delta=0.005)

    def test_bad_input_fails(self):
        t = np.linspace(0, 52e-6, 52001)
        only_i = self.write("only_i.dat", ["time", "outi"], ready_record(t)[:, :2])
        short = self.write("short.dat", ["time", "outi", "outq"], ready_record(t[:45000]))
        full = self.write("full.dat", ["time", "outi", "outq"], ready_record(t))
        overlapping = ("--t0", "5e-6", "--inverted", "20e-6", "--period", "20e-6", "--periods", "1")
        cases = [(record, *PHASE_ARGUMENTS) for record in (CASES / "missing.dat", CASES / "garbled_line.dat",
                                                            only_i, short)]
        cases.append((full, *overlapping))
        for arguments in cases:
            with self.subTest(str(arguments[0])):
                done, figures = run_cli("iq_phase", *arguments)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})


# ------------------------------------------------------------------------------
# measure.py crosstalk
# ------------------------------------------------------------------------------

class ToneAtLevelTest(unittest.TestCase):
    t = np.linspace(0, 30e-6, 3001)
    sweep = np.array([-0.15, 0.15])

    def out(self, level=0.5, tone=1e-6):
        return level + tone * np.sin(2 * np.pi * 1e5 * self.t + 0.3)

    def test_known_tone(self):
        # 1 uV against 500 mV full scale is 113.98 dB
        db, full_scale, tone, level = measure.tone_at_level(self.t, self.out(), 10e-6, 1e5, 2, self.sweep,
                                                            np.array([-0.5, 0.5]), 0.15, 0.01)
        self.assertAlmostEqual(db, 20 * math.log10(0.5 / 1e-6), delta=0.01)
        self.assertAlmostEqual(full_scale, 0.5, places=9)
        self.assertAlmostEqual(tone, 1e-6, delta=1e-9)
        self.assertAlmostEqual(level, 0.5, places=6)

    def test_factor_two_shows(self):
        db, _, _, _ = measure.tone_at_level(self.t, self.out(tone=2e-6), 10e-6, 1e5, 2, self.sweep,
                                            np.array([-0.5, 0.5]), 0.15, 0.01)
        self.assertAlmostEqual(db, 20 * math.log10(0.5 / 2e-6), delta=0.01)
        db, _, _, _ = measure.tone_at_level(self.t, self.out(level=0.25), 10e-6, 1e5, 2, self.sweep,
                                            np.array([-0.25, 0.25]), 0.15, 0.01)
        self.assertAlmostEqual(db, 20 * math.log10(0.25 / 1e-6), delta=0.01)

    def test_offset_in_both_records_passes(self):
        db, full_scale, _, _ = measure.tone_at_level(self.t, self.out(level=0.507), 10e-6, 1e5, 2, self.sweep,
                                                     np.array([-0.493, 0.507]), 0.15, 0.01)
        self.assertAlmostEqual(full_scale, 0.5, places=9)
        self.assertAlmostEqual(db, 20 * math.log10(0.5 / 1e-6), delta=0.01)

    def test_other_level_fails(self):
        # an inverted output, y at the sweep's negative end, or y at zero
        for level in (-0.5, 0.0, 0.49):
            with self.subTest(level), self.assertRaises(MeasureError):
                measure.tone_at_level(self.t, self.out(level=level), 10e-6, 1e5, 2, self.sweep,
                                      np.array([-0.5, 0.5]), 0.15, 0.01)

    def test_bad_input_fails(self):
        cases = {
            "flat sweep": (self.t, self.out(), 10e-6, 1e5, 2, self.sweep, np.array([0.5, 0.5]), 0.15, 0.01),
            "no full-scale point": (self.t, self.out(), 10e-6, 1e5, 2, np.array([-0.1, 0.1]),
                                    np.array([-0.5, 0.5]), 0.15, 0.01),
            "window past the end": (self.t, self.out(), 20e-6, 1e5, 2, self.sweep, np.array([-0.5, 0.5]),
                                    0.15, 0.01),
            "no tolerance": (self.t, self.out(), 10e-6, 1e5, 2, self.sweep, np.array([-0.5, 0.5]), 0.15, 0),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.tone_at_level(*arguments)


class CrosstalkCommandTest(Records):

    def records(self, level=0.5, tone=1e-6, sweep=(-0.5, 0.5)):
        t = np.linspace(0, 30e-6, 3001)
        record = self.write("crosstalk.dat", ["time", "outi"],
                            np.column_stack([t, level + tone * np.cos(2 * np.pi * 1e5 * t)]))
        full = self.write("fullscale.dat", ["v-sweep", "outi"], np.column_stack([[-0.15, 0.15], list(sweep)]))
        return record, full

    def test_known_answer(self):
        record, full = self.records()
        done, figures = run_cli("crosstalk", record, full, "--y", "outi", "--t0", "10e-6", "--freq", "1e5",
                                "--periods", "2")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["crosstalk_db"], 20 * math.log10(0.5 / 1e-6), delta=0.01)
        self.assertAlmostEqual(figures["fullscale_mv"], 500, delta=1e-6)
        self.assertAlmostEqual(figures["tone_uv"], 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["level_mv"], 500, delta=1e-3)

    def test_bad_input_fails(self):
        record, full = self.records()
        inverted, _ = self.records(level=-0.5)
        _, missing_end = self.records(sweep=(0.5, 0.5))
        garbled = CASES / "garbled_line.dat"
        common = ("--y", "outi", "--t0", "10e-6", "--freq", "1e5", "--periods", "2")
        cases = {"missing record": (CASES / "missing.dat", full), "missing sweep": (record, CASES / "missing.dat"),
                 "garbled record": (garbled, full), "garbled sweep": (record, garbled),
                 "inverted output": (inverted, full), "flat sweep": (record, missing_end)}
        for name, (first, second) in cases.items():
            with self.subTest(name):
                done, figures = run_cli("crosstalk", first, second, *common)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})
        done, figures = run_cli("crosstalk", record, full, "--y", "out", *common[2:])
        self.assertNotEqual(done.returncode, 0)


# ------------------------------------------------------------------------------
# Record figures
# ------------------------------------------------------------------------------

class FiguresTest(unittest.TestCase):

    def test_count_within(self):
        self.assertEqual(iq_records.count_within([-0.3, 0.5, -0.5, 0.51, -0.6, 0.0], 0.5), 4)
        self.assertEqual(iq_records.count_within([0.6, -0.6], 0.5), 0)
        for values, band in (([], 0.5), ([0.1, math.nan], 0.5), ([0.1], 0)):
            with self.subTest(values=values, band=band), self.assertRaises(RecordError):
                iq_records.count_within(values, band)

    def test_median_in_any_order(self):
        self.assertEqual(iq_records.median([130.0, 126.0, 140.0]), 130.0)
        self.assertEqual(iq_records.median([140.0, 126.0, 130.0]), 130.0)
        self.assertEqual(iq_records.median([126.0, 140.0, 130.0, 132.0]), 131.0)
        for values in ([], [1.0, math.inf]):
            with self.subTest(values), self.assertRaises(RecordError):
                iq_records.median(values)

    def test_least_in_both_orders(self):
        self.assertEqual(iq_records.least_of([133.0, 126.9, 140.0]), (2, 126.9))
        self.assertEqual(iq_records.least_of([126.9, 133.0, 140.0]), (1, 126.9))
        with self.assertRaises(MeasureError):
            iq_records.least_of([])

    def test_agree(self):
        self.assertAlmostEqual(iq_records.agree(-0.253, -0.248, 0.05, "phase"), -0.005, places=12)
        self.assertAlmostEqual(iq_records.agree(-0.248, -0.253, 0.05, "phase"), 0.005, places=12)
        for first, second in ((-0.25, -0.31), (-0.31, -0.25), (0.25, -0.25), (math.nan, 0.0)):
            with self.subTest(first=first, second=second), self.assertRaises(RecordError):
                iq_records.agree(first, second, 0.05, "phase")

    def test_tone_ratios(self):
        self.assertEqual(iq_records.tone_ratios([0.02, 0.1], [0.02, 0.1], 2.0), (1.0, 1.0))
        least, greatest = iq_records.tone_ratios([0.019, 0.11], [0.02, 0.1], 2.0)
        self.assertAlmostEqual(least, 0.95, places=12)
        self.assertAlmostEqual(greatest, 1.1, places=12)
        cases = {"transient twice and a bit": ([0.041], [0.02]), "AC twice and a bit": ([0.02], [0.041]),
                 "zero tone": ([0.0], [0.02]), "negative": ([0.02], [-0.02]), "NaN": ([math.nan], [0.02]),
                 "lengths differ": ([0.02, 0.03], [0.02]), "none": ([], [])}
        for name, (transient, small_signal) in cases.items():
            with self.subTest(name), self.assertRaises(RecordError):
                iq_records.tone_ratios(transient, small_signal, 2.0)


# ------------------------------------------------------------------------------
# Items on made-up runs
# ------------------------------------------------------------------------------

def fake_runs(values, benches):
    """A simulate stand-in that returns Runs over the given values."""
    def simulate(bench_names, corners, label, samples):
        return {bench: Run(["signoff", "sim"], label, bench, "", values) for bench in bench_names}
    return simulate


class PhaseItemTest(unittest.TestCase):

    def values(self, check=-0.248, samples=40):
        values = {("phase_nominal", "slow"): -0.2534, ("iq_phase", "slow"): check}
        for number in range(1, samples + 1):
            values[("phase_sample", f"slow sample {number}")] = -0.26 + 0.001 * (number % 7)
        values[("phase_sample", "slow sample 17")] = 0.52
        return values

    def test_figures(self):
        with mock.patch.object(iq_records, "simulate", fake_runs(self.values(), None)):
            section = iq_records.item_phase()
        self.assertEqual(section.undecided, [])
        self.assertEqual(section.summary["within"], 39)
        self.assertEqual(section.summary["worst"], 0.52)
        self.assertIn("| Worst sample | +0.520 deg (sample 17) |", section.lines)
        self.assertIn("| Samples within +/-0.5 deg | 39 of 40 |", section.lines)

    def test_sequenced_deck_runs_without_samples(self):
        calls = []
        inner = fake_runs(self.values(), None)

        def simulate(benches, corners, label, samples):
            calls.append((tuple(benches), samples))
            return inner(benches, corners, label, samples)

        with mock.patch.object(iq_records, "simulate", simulate):
            iq_records.item_phase()
        self.assertIn((("iq_phase_ready",), 40), calls)
        self.assertIn((("iq_function",), 0), calls)
        self.assertEqual(len(calls), 2)

    def test_check_disagreeing_is_not_decided(self):
        with mock.patch.object(iq_records, "simulate", fake_runs(self.values(check=-0.35), None)):
            section = iq_records.item_phase()
        self.assertEqual(len(section.undecided), 1)
        self.assertIn("held-ready and sequenced phase", section.undecided[0])

    def test_missing_sample_is_not_decided(self):
        with mock.patch.object(iq_records, "simulate", fake_runs(self.values(samples=39), None)):
            section = iq_records.item_phase()
        self.assertEqual(len(section.undecided), 1)
        self.assertIn("sample 40", section.undecided[0])


class CrosstalkItemTest(unittest.TestCase):

    def values(self, drop=None, ac_scale=1.0):
        values = {}
        for corner, fullscale in (("typ", 304.4), ("slow", 500.1)):
            values[("crosstalk_nominal", corner)] = 141.5
            values[("crosstalk_fullscale_nominal", corner)] = fullscale
            values[("crosstalk_tone_nominal", corner)] = 0.025
            values[("crosstalk_ac_nominal", corner)] = 0.025 * ac_scale
            for number in range(1, 11):
                where = f"{corner} sample {number}"
                values[("crosstalk_sample", where)] = 130.0 + number
                values[("crosstalk_tone_sample", where)] = 0.05
                values[("crosstalk_ac_sample", where)] = 0.05 * ac_scale
            values[("crosstalk_sample", f"{corner} sample 4")] = 126.0
        if drop:
            del values[drop]
        return values

    def test_figures(self):
        with mock.patch.object(iq_records, "simulate", fake_runs(self.values(), None)):
            section = iq_records.item_crosstalk()
        self.assertEqual(section.undecided, [])
        # 131..140 with sample 4 at 126: median of 126 131 132 133 135 .. 140
        self.assertEqual(section.summary["slow"], {"nominal": 141.5, "worst": 126.0, "median": 135.5})
        self.assertTrue(any(line.startswith("| slow | 500.1 | 141.5 | 126.0 (sample 4) | 135.5 |")
                            for line in section.lines))

    def test_disagreeing_tones_are_not_decided(self):
        with mock.patch.object(iq_records, "simulate", fake_runs(self.values(ac_scale=3.0), None)):
            section = iq_records.item_crosstalk()
        self.assertEqual(len(section.undecided), 2)

    def test_missing_value_is_not_decided(self):
        with mock.patch.object(iq_records, "simulate",
                               fake_runs(self.values(drop=("crosstalk_ac_sample", "slow sample 3")), None)):
            section = iq_records.item_crosstalk()
        self.assertEqual(len(section.undecided), 1)
        self.assertTrue(section.undecided[0].startswith("slow:"))


class RenderTest(unittest.TestCase):

    def test_banner_run_and_undecided(self):
        decided = iq_records.Section("I/Q phase spread", "Intro.", lines=["| a |"], runs=["signoff sim x"])
        open_item = iq_records.Section("Crosstalk", "Intro.", undecided=["slow: no value"], runs=["signoff sim y"])
        text = iq_records.render([decided, open_item], "abc1234", [], 12.5)
        self.assertIn("generated by make iq-records", text.splitlines()[1])
        self.assertIn("run on commit abc1234, which took 12.5 minutes. Not decided: Crosstalk.", text)
        self.assertIn("Not decided: slow: no value", text)
        self.assertIn("    signoff sim x", text)
        text = iq_records.render([decided], "abc1234", ["benches/x.sp"], 1.0)
        self.assertIn("with uncommitted changes to benches/x.sp", text)
        self.assertIn("Every item is decided.", text)


if __name__ == "__main__":
    unittest.main()
