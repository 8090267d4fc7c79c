# ==============================================================================
# test_measure.py : known-answer tests of the bench measurements
# ==============================================================================
import math
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "measure.py"
sys.path.insert(0, str(MEASURE.parent))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def first_order_step(t, t0, start, final, tau):
    return np.where(t < t0, start, final + (start - final) * np.exp(-np.clip(t - t0, 0, None) / tau))


def two_pole_crossover(a0, p1, p2):
    """|a0 / ((1 + jf/p1)(1 + jf/p2))| = 1, solved for f."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def run_cli(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


# ------------------------------------------------------------------------------
# Line fit and linearity
# ------------------------------------------------------------------------------

class FitLineTest(unittest.TestCase):

    def test_exact_line(self):
        x = np.linspace(-0.15, 0.15, 31)
        slope, intercept = measure.fit_line(x, -2.5 * x + 0.04)
        self.assertAlmostEqual(slope, -2.5, places=12)
        self.assertAlmostEqual(intercept, 0.04, places=12)

    def test_no_spread_fails(self):
        with self.assertRaises(MeasureError):
            measure.fit_line([0.1, 0.1, 0.1], [1, 2, 3])


class LinearityTest(unittest.TestCase):
    full_scale, gain, cubic, offset = 0.15, 2.0, -2.0, 0.007
    y = np.linspace(-0.15, 0.15, 61)

    def expected(self, gain):
        # least-squares slope of y^3 on a symmetric grid is sum(y^4) / sum(y^2); worst residual is at the ends
        k = np.sum(self.y ** 4) / np.sum(self.y ** 2)
        slope = gain + self.cubic * k
        error = abs(self.cubic) * self.full_scale * (self.full_scale ** 2 - k)
        return error / abs(slope * self.full_scale) * 100, slope * self.full_scale

    def test_line_plus_cubic(self):
        out = self.gain * self.y + self.cubic * self.y ** 3 + self.offset
        error_pct, full_scale, offset = measure.linearity(self.y, out, self.full_scale)
        expected_pct, expected_full_scale = self.expected(self.gain)
        self.assertAlmostEqual(error_pct, expected_pct, places=9)
        self.assertAlmostEqual(error_pct, 0.8676, places=4)
        self.assertAlmostEqual(full_scale, expected_full_scale, places=12)
        self.assertAlmostEqual(offset, self.offset, places=12)

    def test_negative_gain_keeps_sign(self):
        out = -self.gain * self.y + self.cubic * self.y ** 3
        error_pct, full_scale, _ = measure.linearity(self.y, out, self.full_scale)
        expected_pct, expected_full_scale = self.expected(-self.gain)
        self.assertLess(full_scale, 0)
        self.assertAlmostEqual(full_scale, expected_full_scale, places=12)
        self.assertAlmostEqual(error_pct, expected_pct, places=9)

    def test_full_scale_input_scales_error(self):
        out = self.gain * self.y + self.cubic * self.y ** 3
        at_full, _, _ = measure.linearity(self.y, out, 0.15)
        at_half, _, _ = measure.linearity(self.y, out, 0.075)
        self.assertAlmostEqual(at_half, 2 * at_full, places=9)

    def test_flat_output_fails(self):
        with self.assertRaises(MeasureError):
            measure.linearity(self.y, np.full_like(self.y, 0.3))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

class SettleTimeTest(unittest.TestCase):
    tau = 1e-6

    def grid(self, t0, stop):
        # uniform before the step, geometric after it, as a transient solver steps
        before = np.linspace(0, t0, 50, endpoint=False)
        after = t0 + np.geomspace(1e-10, stop - t0, 3000)
        return np.concatenate((before, [t0], after))

    def test_rising_first_order(self):
        t = self.grid(2e-6, 30e-6)
        v = first_order_step(t, 2e-6, 0.0, 0.3, self.tau)
        self.assertAlmostEqual(measure.settle_time(t, v, 2e-6) / (self.tau * math.log(100)), 1, places=4)

    def test_falling_to_negative_final(self):
        t = self.grid(1e-6, 30e-6)
        v = first_order_step(t, 1e-6, 0.1, -0.2, self.tau)
        self.assertAlmostEqual(measure.settle_time(t, v, 1e-6) / (self.tau * math.log(150)), 1, places=4)

    def test_band_option(self):
        t = self.grid(1e-6, 30e-6)
        v = first_order_step(t, 1e-6, 0.0, 0.3, self.tau)
        settled = measure.settle_time(t, v, 1e-6, band=0.001)
        self.assertAlmostEqual(settled / (self.tau * math.log(1000)), 1, places=4)

    def test_last_exit_not_first_entry(self):
        t = np.linspace(0, 20e-6, 20001)
        v = np.where(t < 0.5e-6, 2 * t / 1e-6, 1.0) + np.where((t >= 3e-6) & (t < 4e-6), 0.5, 0.0)
        self.assertAlmostEqual(measure.settle_time(t, v, 0.0), 4e-6, delta=2e-9)

    def test_last_tenth_of_record(self):
        t = np.linspace(0, 10e-6, 10001)
        early = 1 + np.where((t >= 8e-6) & (t < 8.5e-6), 0.5, 0.0)
        late = 1 + np.where((t >= 9e-6) & (t < 9.5e-6), 0.5, 0.0)
        self.assertAlmostEqual(measure.settle_time(t, early, 0.0), 8.5e-6, delta=2e-9)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, late, 0.0)

    def test_never_settles(self):
        t = np.linspace(0, 10e-6, 1001)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, 1 + 0.1 * np.sin(2 * np.pi * 1e6 * t), 0.0)

    def test_zero_final_fails(self):
        t = np.linspace(0, 10e-6, 1001)
        with self.assertRaises(MeasureError):
            measure.settle_time(t, first_order_step(t, 1e-6, 0.3, 0.0, self.tau), 1e-6)


# ------------------------------------------------------------------------------
# Wake-up: READY's rise and the output's error there
# ------------------------------------------------------------------------------

class FirstRiseTest(unittest.TestCase):
    t = np.sort(np.concatenate((np.linspace(0, 10e-6, 401), [3.2e-6, 3.3e-6])))

    def test_ramp_crossing(self):
        # rises through 0 at 3.25 us, sampled on both sides
        v = (self.t - 3.25e-6) * 1e6
        self.assertAlmostEqual(measure.first_rise(self.t, v, 1e-6), 3.25e-6, delta=1e-12)

    def test_level(self):
        v = (self.t - 3.25e-6) * 1e6
        self.assertAlmostEqual(measure.first_rise(self.t, v, 1e-6, level=0.5), 3.75e-6, delta=1e-12)

    def test_first_of_two_rises(self):
        # pulses at 2 us and 6 us, of unequal height, in either order
        for first, second in ((1.0, 0.6), (0.6, 1.0)):
            v = np.where((self.t >= 2e-6) & (self.t < 4e-6), first, -1.0)
            v = np.where(self.t >= 6e-6, second, v)
            rise = measure.first_rise(self.t, v, 1e-6)
            self.assertGreater(rise, 1.97e-6)
            self.assertLessEqual(rise, 2e-6)

    def test_rise_before_t0_is_skipped(self):
        v = np.where((self.t >= 0.5e-6) & (self.t < 1e-6), 1.0, -1.0)
        v = np.where(self.t >= 7e-6, 1.0, v)
        rise = measure.first_rise(self.t, v, 2e-6)
        self.assertGreater(rise, 6.97e-6)
        self.assertLessEqual(rise, 7e-6)

    def test_falling_edge_fails(self):
        # a swapped edge: high at t0, then falling
        v = np.where(self.t < 5e-6, 1.0, -1.0)
        with self.assertRaises(MeasureError):
            measure.first_rise(self.t, v, 1e-6)

    def test_no_rise_fails(self):
        with self.assertRaises(MeasureError):
            measure.first_rise(self.t, np.full_like(self.t, -1.0), 1e-6)
        with self.assertRaises(MeasureError):
            measure.first_rise(self.t, (self.t - 3.25e-6) * 1e6, 20e-6)


class ErrorAtTest(unittest.TestCase):
    tau = 0.5e-6
    t = np.linspace(0, 20e-6, 20001)

    def test_first_order_step(self):
        # 0 to 0.3 V from 1 us: the error at 1 us + tau * ln(50) is 2%
        v = first_order_step(self.t, 1e-6, 0.0, 0.3, self.tau)
        at = 1e-6 + self.tau * math.log(50)
        self.assertAlmostEqual(measure.error_at(self.t, v, at), 2.0, delta=1e-4)
        self.assertAlmostEqual(measure.error_at(self.t, v, 1e-6), 100.0, delta=1e-6)

    def test_negative_final_and_overshoot(self):
        # settles to -0.2 V from above, and from below after an overshoot
        for start in (0.1, -0.5):
            v = first_order_step(self.t, 1e-6, start, -0.2, self.tau)
            at = 1e-6 + self.tau * math.log(10)
            expected = abs(start + 0.2) / 0.2 * 10
            self.assertAlmostEqual(measure.error_at(self.t, v, at), expected, delta=1e-4)

    def test_bad_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.error_at(self.t, np.where(self.t < 4e-6, 0.3, 0.0), 5e-6)
        v = first_order_step(self.t, 1e-6, 0.0, 0.3, self.tau)
        with self.assertRaises(MeasureError):
            measure.error_at(self.t, v, 25e-6)
        with self.assertRaises(MeasureError):
            measure.error_at(self.t, np.append(v[:-1], math.nan), 5e-6)


# ------------------------------------------------------------------------------
# Period averages and tones
# ------------------------------------------------------------------------------

class PeriodTest(unittest.TestCase):
    freq = 50e3
    period = 1 / freq
    t = np.sort(np.random.default_rng(7).uniform(0, 100e-6, 6000))
    t[0], t[-1] = 0.0, 100e-6
    phase = 2 * np.pi * freq * t

    def test_product_average(self):
        # 0.15 V sines 60 degrees apart average to 0.15^2 / 2 * cos 60 = 5.625 mV
        product = 0.15 * np.sin(self.phase) * 0.15 * np.sin(self.phase + np.pi / 3)
        v = product + 0.05 * np.sin(self.phase) + np.where(self.t < 10e-6, 1.0, 0.0)
        average = measure.period_average(self.t, v, 13.7e-6, self.period, 3)
        self.assertAlmostEqual(average / 5.625e-3, 1, places=4)

    def test_average_window_must_fit(self):
        v = np.sin(self.phase)
        with self.assertRaises(MeasureError):
            measure.period_average(self.t, v, 50e-6, self.period, 3)
        with self.assertRaises(MeasureError):
            measure.period_average(self.t, v, 10e-6, self.period, 0)
        with self.assertRaises(MeasureError):
            measure.period_average(self.t, v, 10e-6, self.period, 1.5)

    def test_tone_amplitude(self):
        v = (0.2 + 0.02 * np.sin(self.phase + 0.7) + 0.05 * np.sin(3 * self.phase + 0.2)
             + 0.01 * np.cos(2 * self.phase))
        self.assertAlmostEqual(measure.tone_amplitude(self.t, v, 13.7e-6, self.freq, 3) / 0.02, 1, places=4)
        self.assertAlmostEqual(measure.tone_amplitude(self.t, v, 13.7e-6, 3 * self.freq, 9) / 0.05, 1, delta=5e-4)

    def test_tone_in_either_quadrature(self):
        for v in (0.03 * np.cos(self.phase), -0.03 * np.sin(self.phase)):
            self.assertAlmostEqual(measure.tone_amplitude(self.t, v, 0.0, self.freq, 5) / 0.03, 1, places=4)

    def test_too_few_points(self):
        t = np.linspace(0, 100e-6, 20)
        with self.assertRaises(MeasureError):
            measure.tone_amplitude(t, np.sin(2 * np.pi * self.freq * t), 0.0, self.freq, 3)


# ------------------------------------------------------------------------------
# Loop gain and bandwidth
# ------------------------------------------------------------------------------

class PhaseMarginTest(unittest.TestCase):
    f = np.geomspace(10, 1e9, 321)

    def test_two_pole_loop(self):
        a0, p1, p2 = 1000, 1e3, 1e6
        ratio = two_pole(self.f, a0, p1, p2)
        crossover = two_pole_crossover(a0, p1, p2)
        expected = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
        pm_deg, crossover_hz = measure.phase_margin(self.f, ratio.real, ratio.imag)
        self.assertAlmostEqual(expected, 51.90, delta=0.01)
        self.assertAlmostEqual(pm_deg, expected, delta=0.05)
        self.assertAlmostEqual(crossover_hz / crossover, 1, delta=2e-3)

    def test_three_pole_loop_unwraps(self):
        a0, pole = 100, 1e4
        ratio = a0 / (1 + 1j * self.f / pole) ** 3
        crossover = pole * math.sqrt(a0 ** (2 / 3) - 1)
        expected = 180 - 3 * math.degrees(math.atan(crossover / pole))
        pm_deg, crossover_hz = measure.phase_margin(self.f, ratio.real, ratio.imag)
        self.assertLess(expected, 0)
        self.assertAlmostEqual(pm_deg, expected, delta=0.1)
        self.assertAlmostEqual(crossover_hz / crossover, 1, delta=2e-3)

    def test_first_crossing(self):
        f = np.array([1e3, 1e4, 1e5, 1e6])
        magnitude = np.array([10, 0.5, 2, 0.1])
        pm_deg, crossover_hz = measure.phase_margin(f, magnitude, np.zeros(4))
        self.assertAlmostEqual(crossover_hz, 1e3 * 10 ** (1 / (1 + math.log10(2))), delta=1)
        self.assertAlmostEqual(pm_deg, 180, places=9)

    def test_inverted_loop_fails(self):
        ratio = -two_pole(self.f, 1000, 1e3, 1e6)
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.f, ratio.real, ratio.imag)

    def test_below_one_or_never_crossing_fails(self):
        for ratio in (two_pole(self.f, 0.5, 1e3, 1e6), two_pole(self.f, 1e6, 1e3, 1e12)):
            with self.assertRaises(MeasureError):
                measure.phase_margin(self.f[:200], ratio.real[:200], ratio.imag[:200])


class BandwidthTest(unittest.TestCase):
    f = np.geomspace(1e3, 1e9, 241)

    def test_one_pole_with_gain(self):
        response = 13.3 / (1 + 1j * self.f / 1.9e6)
        self.assertAlmostEqual(measure.bandwidth(self.f, response.real, response.imag) / 1.9e6, 1, delta=1e-3)

    def test_two_poles(self):
        response = two_pole(self.f, -2.0, 1e6, 3e6)
        expected = two_pole_crossover(math.sqrt(2), 1e6, 3e6)
        self.assertAlmostEqual(measure.bandwidth(self.f, response.real, response.imag) / expected, 1, delta=1e-3)

    def test_never_falls(self):
        response = 2 / (1 + 1j * self.f / 1e12)
        with self.assertRaises(MeasureError):
            measure.bandwidth(self.f, response.real, response.imag)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

class WorstTest(unittest.TestCase):

    def test_least_in_both_orders(self):
        self.assertEqual(measure.worst({"sink_a": 0.12, "sink_b": 0.05}, "least"), ("sink_b", 0.05))
        self.assertEqual(measure.worst({"sink_b": 0.05, "sink_a": 0.12}, "least"), ("sink_b", 0.05))

    def test_greatest_in_both_orders(self):
        self.assertEqual(measure.worst({"slow": 0.9, "fast": 1.4}, "greatest"), ("fast", 1.4))
        self.assertEqual(measure.worst({"fast": 1.4, "slow": 0.9}, "greatest"), ("fast", 1.4))

    def test_negative_values(self):
        self.assertEqual(measure.worst({"a": -0.01, "b": -0.2}, "least"), ("b", -0.2))
        self.assertEqual(measure.worst({"b": -0.2, "a": -0.01}, "greatest"), ("a", -0.01))

    def test_bad_input_fails(self):
        for figures, pick in (({}, "least"), ({"a": math.nan, "b": 1.0}, "least"), ({"a": 1.0}, "min")):
            with self.assertRaises(MeasureError):
                measure.worst(figures, pick)


# ------------------------------------------------------------------------------
# ngspice records
# ------------------------------------------------------------------------------

class ReturnRatioTest(unittest.TestCase):
    """A gain stage -G v_x with output impedance Zo, loaded by Zx at the break."""

    def probes(self, gain, z_out, z_in):
        # voltage probe: v_drive - v_return = 1; current probe: unit current into the node
        v_drive = 1 / (1 + gain + z_out / z_in)
        v_return = v_drive - 1
        node = 1 / (1 / z_in + (1 + gain) / z_out)
        i_drive = node / z_in
        return v_return, v_drive, i_drive

    def test_known_return_ratio(self):
        f = np.logspace(2, 8, 61)
        gain = two_pole(f, 300, 1e3, 1e6)
        z_out, z_in = 50e3 / (1 + 1j * f / 3e6), 20e3 / (1 + 1j * f / 1e5)
        expected = gain * z_in / (z_in + z_out)
        ratio = measure.return_ratio(*self.probes(gain, z_out, z_in))
        np.testing.assert_allclose(ratio, expected, rtol=1e-9)

    def test_equal_impedances_need_both_probes(self):
        # with Zo = Zx the voltage probe alone reads G + 1, twice the true G / 2 plus one
        gain, z = np.array([100.0]), np.array([10e3])
        v_return, v_drive, i_drive = self.probes(gain, z, z)
        self.assertAlmostEqual(float(-v_return[0] / v_drive[0]), 101, places=9)
        self.assertAlmostEqual(float(measure.return_ratio(v_return, v_drive, i_drive)[0].real), 50, places=9)

    def test_swapped_current_share_is_wrong(self):
        gain, z_out, z_in = np.array([100.0]), np.array([10e3]), np.array([30e3])
        v_return, v_drive, i_drive = self.probes(gain, z_out, z_in)
        right = measure.return_ratio(v_return, v_drive, i_drive)[0].real
        wrong = measure.return_ratio(v_return, v_drive, 1 - i_drive)[0].real
        self.assertAlmostEqual(right, 75, places=9)
        self.assertGreater(abs(wrong - right), 10)

    def test_open_probe_fails(self):
        with self.assertRaises(MeasureError):
            measure.return_ratio([0.5], [0.0], [0.2])
        with self.assertRaises(MeasureError):
            measure.return_ratio([0.5], [1.0], [0.0])
        with self.assertRaises(MeasureError):
            measure.return_ratio([0.5, 0.1], [1.0], [0.2])


class DcToAverageTest(unittest.TestCase):

    def test_quarter_share(self):
        self.assertAlmostEqual(measure.dc_to_average_error(0.3, 0.075, 0.25), 0, places=12)
        self.assertAlmostEqual(measure.dc_to_average_error(0.3, 0.078, 0.25), 4, places=9)
        self.assertAlmostEqual(measure.dc_to_average_error(0.3, 0.072, 0.25), 4, places=9)

    def test_sign_and_factor_two_show(self):
        self.assertAlmostEqual(measure.dc_to_average_error(0.3, -0.075, 0.25), 200, places=9)
        self.assertAlmostEqual(measure.dc_to_average_error(0.3, 0.15, 0.25), 100, places=9)

    def test_zero_dc_fails(self):
        with self.assertRaises(MeasureError):
            measure.dc_to_average_error(0.0, 0.075, 0.25)


class ReadWrdataTest(unittest.TestCase):

    def test_dc_record(self):
        record = measure.read_wrdata(CASES / "wrdata_dc.dat")
        self.assertEqual(record.names, ["v-sweep", "y", "out", "m1", "m2"])
        self.assertEqual(record.data.shape, (31, 5))
        np.testing.assert_allclose(record["out"], (record["y"] + 0.1) / 2, atol=1e-12)
        self.assertAlmostEqual(record["v-sweep"][0], -0.15, places=12)

    def test_op_record(self):
        # an operating point has no scale, so ngspice puts a node voltage first
        record = measure.read_wrdata(CASES / "wrdata_op.dat")
        self.assertEqual(record.names, ["in", "offset"])
        self.assertEqual(record.data.shape, (1, 2))
        self.assertAlmostEqual(record["offset"][0], 0.05, places=12)

    def test_tran_record(self):
        record = measure.read_wrdata(CASES / "wrdata_tran.dat")
        self.assertEqual(record.names, ["time", "v(out)"])
        self.assertTrue(np.all(np.diff(record["time"]) > 0))
        self.assertAlmostEqual(record["time"][-1], 8e-6, places=15)
        self.assertAlmostEqual(record["V(OUT)"][0], 0.05, places=12)

    def test_ac_record(self):
        record = measure.read_wrdata(CASES / "wrdata_ac.dat")
        self.assertEqual(record.names, ["frequency", "re", "im", "tre", "tim"])
        self.assertEqual(len(record["frequency"]), 51)
        np.testing.assert_allclose(record["tre"], 200 * record["re"], rtol=1e-7)

    def test_trailing_spaces_are_ngspice_form(self):
        for name in ("wrdata_dc.dat", "wrdata_tran.dat", "wrdata_ac.dat"):
            header = (CASES / name).read_text().splitlines()[0]
            self.assertTrue(header.endswith(" "), name)

    def test_complex_column_is_ambiguous(self):
        record = measure.read_wrdata(CASES / "complex_vector.dat")
        with self.assertRaises(MeasureError):
            record["v(out)"]

    def test_bad_records_fail(self):
        for name in ("garbled_line.dat", "nan_value.dat", "short_row.dat", "no_header.dat", "missing.dat"):
            with self.assertRaises(MeasureError, msg=name):
                measure.read_wrdata(CASES / name)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class CommandLineTest(unittest.TestCase):

    def test_linearity(self):
        done, figures = run_cli("linearity", CASES / "wrdata_dc.dat")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(set(figures), {"error_pct", "fullscale_mv", "offset_mv"})
        self.assertLess(figures["error_pct"], 1e-9)
        self.assertAlmostEqual(figures["fullscale_mv"], 75, places=3)
        self.assertAlmostEqual(figures["offset_mv"], 50, places=3)

    def test_linearity_of_a_current(self):
        # wrdata_dc.dat's out read as amperes: full scale 75 mA, offset 50 mA
        done, figures = run_cli("linearity", CASES / "wrdata_dc.dat", "--current")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(set(figures), {"error_pct", "fullscale_ua", "offset_ua"})
        self.assertAlmostEqual(figures["fullscale_ua"], 75e3, places=1)
        self.assertAlmostEqual(figures["offset_ua"], 50e3, places=1)

    def test_least_margin_in_both_orders(self):
        # m1 is least at y = -0.15 (75 mV), m2 at y = +0.15 (175 mV)
        for order in (("m1", "m2"), ("m2", "m1"), ("m*",)):
            done, figures = run_cli("linearity", CASES / "wrdata_dc.dat", "--margins", *order)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["margin_mv"], 75, places=3)

    def test_margin_of_one_column(self):
        done, figures = run_cli("linearity", CASES / "wrdata_dc.dat", "--margins", "m2")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["margin_mv"], 175, places=3)

    def test_yield_pass_and_fail(self):
        done, figures = run_cli("yield", CASES / "wrdata_op.dat", CASES / "wrdata_dc.dat")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["offset_mv"], 50, places=3)
        self.assertEqual(figures["pass"], 0)
        done, figures = run_cli("yield", CASES / "wrdata_op.dat", CASES / "wrdata_dc.dat", "--max-offset-mv", "60")
        self.assertEqual(figures["pass"], 1)

    def test_settle(self):
        # tau = 0.5 us, 0.15 V step into a 2 mV band, plus half of the 10 ns edge
        done, figures = run_cli("settle", CASES / "wrdata_tran.dat", "--y", "v(out)", "--t0", "1e-6")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["time_us"], 0.5 * math.log(75) + 0.005, delta=0.01)

    def test_wakeup(self):
        # out settles from 0 to 0.3 V with tau = 0.4 us after PD falls at 1 us,
        # READY rises through half the supply at 3.5 us
        t = np.linspace(0, 12e-6, 12001)
        out = first_order_step(t, 1e-6, 0.0, 0.3, 0.4e-6)
        rdy = np.clip((t - 3.45e-6) / 0.1e-6, 0, 1) * 1.2 - 0.6
        record = self.write("wakeup.dat", ["time", "out", "rdy"], np.column_stack([t, out, rdy]))
        done, figures = run_cli("wakeup", record, "--t0", "1e-6")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(set(figures), {"time_us", "error_at_ready_pct"})
        self.assertAlmostEqual(figures["time_us"], 0.4 * math.log(100), delta=2e-3)
        self.assertAlmostEqual(figures["error_at_ready_pct"], 100 * math.exp(-2.5 / 0.4), delta=2e-4)
        # READY swapped with its complement fails, and so does a missing column
        swapped = self.write("swapped.dat", ["time", "out", "rdy"], np.column_stack([t, out, -rdy]))
        for arguments in ((swapped, "--t0", "1e-6"), (record, "--t0", "1e-6", "--ready", "v(ready)")):
            done, figures = run_cli("wakeup", *arguments)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(figures, {})

    def test_f3db(self):
        done, figures = run_cli("f3db", CASES / "wrdata_ac.dat")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["f3db_mhz"] / (1 / (2 * math.pi * 0.5e-6) / 1e6), 1, delta=2e-3)

    def test_pm_with_prefix(self):
        done, figures = run_cli("pm", CASES / "wrdata_ac.dat", "--re", "tre", "--im", "tim", "--prefix", "diff_")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(set(figures), {"diff_pm_deg", "diff_crossover_hz"})
        self.assertAlmostEqual(figures["diff_pm_deg"], 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))),
                               delta=0.05)

    def test_average_and_tone(self):
        # the RC settles to 0.2 V after the step at 1 us
        done, figures = run_cli("average", CASES / "wrdata_tran.dat", "--y", "v(out)",
                                "--t0", "6e-6", "--period", "1e-6", "--periods", "2")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["average_mv"], 200, delta=0.1)
        done, figures = run_cli("tone", CASES / "wrdata_tran.dat", "--y", "v(out)",
                                "--t0", "6e-6", "--freq", "1e6", "--periods", "2")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertLess(figures["amplitude_mv"], 0.01)

    def write(self, name, header, rows):
        path = Path(self.folder.name) / name
        path.write_text(" ".join(header) + " \n" + "".join(" ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))
        return path

    def setUp(self):
        import tempfile
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_loop(self):
        f = np.logspace(2, 8, 121)
        gain = two_pole(f, 1000, 1e3, 1e6)
        probes = ReturnRatioTest().probes(gain, 1e3 + 0 * f, 1e9 + 0 * f)
        voltage = self.write("voltage.dat", ["frequency", "a_re", "a_im", "b_re", "b_im"],
                             np.column_stack([f, probes[0].real, probes[0].imag, probes[1].real, probes[1].imag]))
        current = self.write("current.dat", ["frequency", "x_re", "x_im"], np.column_stack([f, probes[2].real, probes[2].imag]))
        done, figures = run_cli("loop", voltage, current, "--prefix", "cm_in_")
        self.assertEqual(done.returncode, 0, done.stderr)
        crossover = two_pole_crossover(1000, 1e3, 1e6)
        expected = 180 - math.degrees(math.atan(crossover / 1e3) + math.atan(crossover / 1e6))
        self.assertAlmostEqual(figures["cm_in_pm_deg"], expected, delta=0.3)
        self.assertAlmostEqual(figures["cm_in_crossover_hz"] / crossover, 1, delta=0.01)
        shifted = self.write("shifted.dat", ["frequency", "x_re", "x_im"], np.column_stack([f * 1.01, probes[2].real, probes[2].imag]))
        done, figures = run_cli("loop", voltage, shifted)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})

    def test_feedthrough_and_function(self):
        # out: +300 mV, then -300 mV, then a 3 mV 100 kHz tone on 1 mV
        t = np.linspace(0, 70e-6, 70001)
        out = np.where(t < 10e-6, 0.3, np.where(t < 16e-6, -0.3, 1e-3 + 3e-3 * np.sin(2 * np.pi * 1e5 * t)))
        record = self.write("feed.dat", ["time", "out"], np.column_stack([t, out]))
        done, figures = run_cli("feedthrough", record, "--positive", "7e-6", "9.5e-6", "--negative", "13e-6", "15.5e-6",
                                "--t0", "30e-6", "--freq", "1e5", "--periods", "4")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["rejection_db"], 40, delta=0.01)
        self.assertAlmostEqual(figures["fullscale_mv"], 300, delta=0.01)
        # out: 300 mV DC, then the product of two 60-degree sines, averaging 75 mV
        t = np.linspace(0, 62e-6, 62001)
        phase = 2 * np.pi * 5e4 * (t - 12e-6)
        out = np.where(t < 12e-6, 0.3, 0.3 * np.cos(phase) * np.cos(phase - np.pi / 3) * 1.02)
        record = self.write("function.dat", ["time", "out"], np.column_stack([t, out]))
        done, figures = run_cli("function", record, "--dc", "8e-6", "11.5e-6", "--t0", "22e-6", "--period", "20e-6",
                                "--periods", "2")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures["error_pct"], 2, delta=0.01)
        self.assertAlmostEqual(figures["dc_mv"], 300, delta=0.01)

    def test_rejection(self):
        # full scale +250 mV from a sweep with its ends in either order, tone 2.5 mV: 40 dB
        t = np.linspace(0, 30e-6, 30001)
        tone = self.write("tone.dat", ["time", "out"], np.column_stack([t, 2e-3 + 2.5e-3 * np.sin(2 * np.pi * 1e5 * t)]))
        for sweep in ([-0.15, 0.15], [0.15, -0.15]):
            out = [0.25 * value / 0.15 + 0.01 for value in sweep]
            record = self.write("sweep.dat", ["v-sweep", "out"], np.column_stack([sweep, out]))
            done, figures = run_cli("rejection", tone, record, "--t0", "10e-6", "--freq", "1e5", "--periods", "2")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["rejection_db"], 40, delta=0.01)
            self.assertAlmostEqual(figures["fullscale_mv"], 250, delta=0.01)
        # an inverting macro gives a negative full scale and the same rejection
        record = self.write("inverted.dat", ["v-sweep", "out"], np.column_stack([[-0.15, 0.15], [0.25, -0.25]]))
        done, figures = run_cli("rejection", tone, record, "--t0", "10e-6", "--freq", "1e5", "--periods", "2")
        self.assertAlmostEqual(figures["fullscale_mv"], -250, delta=0.01)
        self.assertAlmostEqual(figures["rejection_db"], 40, delta=0.01)
        # a sweep without its full-scale ends fails
        short = self.write("short.dat", ["v-sweep", "out"], np.column_stack([[-0.1, 0.1], [-0.2, 0.2]]))
        done, figures = run_cli("rejection", tone, short, "--t0", "10e-6", "--freq", "1e5", "--periods", "2")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})

    def test_rejection_of_a_current(self):
        # full scale 1.4 uA, tone 0.14 nA at 100 kHz beside a ten times larger
        # 200 kHz one: 80 dB, printed in uA
        t = np.linspace(0, 30e-6, 30001)
        current = 3e-6 + 1.4e-10 * np.sin(2 * np.pi * 1e5 * t) + 1.4e-9 * np.sin(2 * np.pi * 2e5 * t)
        tone = self.write("tone.dat", ["time", "out"], np.column_stack([t, current]))
        for sweep in ([-0.15, 0.15], [0.15, -0.15]):
            out = [1.4e-6 * value / 0.15 + 0.2e-6 for value in sweep]
            record = self.write("sweep.dat", ["v-sweep", "out"], np.column_stack([sweep, out]))
            done, figures = run_cli("rejection", tone, record, "--t0", "10e-6", "--freq", "1e5", "--periods", "2",
                                    "--current")
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertAlmostEqual(figures["rejection_db"], 80, delta=0.01)
            self.assertAlmostEqual(figures["fullscale_ua"], 1.4, delta=1e-4)
            self.assertAlmostEqual(figures["tone_ua"], 1.4e-4, delta=1e-7)
            self.assertNotIn("fullscale_mv", figures)
        # a full-scale record without the named column fails
        done, figures = run_cli("rejection", tone, record, "--t0", "10e-6", "--freq", "1e5", "--periods", "2",
                                "--current", "--y", "i(vsp)")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(figures, {})

    def test_failures_exit_non_zero(self):
        cases = {
            "missing file": ("linearity", CASES / "missing.dat"),
            "garbled line": ("linearity", CASES / "garbled_line.dat", "--x", "v-sweep"),
            "missing column": ("linearity", CASES / "wrdata_dc.dat", "--y", "v(outp)"),
            "missing margin column": ("linearity", CASES / "wrdata_dc.dat", "--margins", "m1", "m3"),
            "margin pattern matching nothing": ("linearity", CASES / "wrdata_dc.dat", "--margins", "q*"),
            "missing full-scale record": ("rejection", CASES / "wrdata_tran.dat", CASES / "missing.dat", "--y", "v(out)",
                                          "--t0", "1e-6", "--freq", "1e6", "--periods", "2"),
            "garbled full-scale record": ("rejection", CASES / "wrdata_tran.dat", CASES / "garbled_line.dat",
                                          "--y", "v(out)", "--t0", "1e-6", "--freq", "1e6", "--periods", "2"),
            "garbled full-scale current": ("rejection", CASES / "wrdata_tran.dat", CASES / "garbled_line.dat",
                                           "--y", "v(out)", "--t0", "1e-6", "--freq", "1e6", "--periods", "2",
                                           "--current"),
            "sweep as offset": ("yield", CASES / "wrdata_dc.dat", CASES / "wrdata_dc.dat", "--offset", "out"),
            "NaN": ("settle", CASES / "nan_value.dat"),
            "garbled wake-up record": ("wakeup", CASES / "garbled_line.dat", "--t0", "1e-6"),
            "loop gain below 1": ("pm", CASES / "wrdata_ac.dat"),
            "too few points": ("tone", CASES / "wrdata_tran.dat", "--y", "v(out)",
                               "--t0", "6e-6", "--freq", "4e6", "--periods", "4"),
            "no whole period": ("average", CASES / "wrdata_tran.dat", "--y", "v(out)",
                                "--t0", "6e-6", "--period", "1e-6", "--periods", "0"),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                done, figures = run_cli(*arguments)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})
                self.assertIn("measure.py", done.stderr)



# ------------------------------------------------------------------------------
# Ripple rejection and step resistance
# ------------------------------------------------------------------------------

class RejectionAtTest(unittest.TestCase):
    f = np.array([1e3, 1e4, 1e5])

    def test_known_ratio_whatever_the_phase(self):
        # |2| against |2 mV| is 60 dB, in any quadrant
        gain = np.array([2 - 0j, 2j, -2 + 0j])
        ripple = np.array([2e-3, -2e-3, 2e-3j])
        for freq in self.f:
            self.assertAlmostEqual(measure.rejection_at(self.f, gain, ripple, freq), 60, places=9)

    def test_factor_and_swap_show(self):
        gain = np.full(3, 2 + 0j)
        self.assertAlmostEqual(measure.rejection_at(self.f, gain, np.full(3, 4e-3 + 0j), 1e5),
                               60 - 20 * math.log10(2), places=9)
        self.assertAlmostEqual(measure.rejection_at(self.f, np.full(3, 2e-3 + 0j), gain, 1e3), -60, places=9)

    def test_picks_the_named_point(self):
        gain = np.full(3, 1 + 0j)
        ripple = np.array([1e-2, 1e-3, 1e-4]) + 0j
        self.assertAlmostEqual(measure.rejection_at(self.f, gain, ripple, 1e3), 40, places=9)
        self.assertAlmostEqual(measure.rejection_at(self.f, gain, ripple, 1e5), 80, places=9)

    def test_bad_input_fails(self):
        gain, ripple = np.full(3, 1 + 0j), np.full(3, 1e-3 + 0j)
        cases = {
            "point not in the record": (self.f, gain, ripple, 2e3),
            "point twice": (np.array([1e3, 1e3, 1e5]), gain, ripple, 1e3),
            "zero ripple": (self.f, gain, np.zeros(3, dtype=complex), 1e3),
            "zero gain": (self.f, np.zeros(3, dtype=complex), ripple, 1e3),
            "NaN": (self.f, np.array([np.nan, 1, 1]) + 0j, ripple, 1e3),
            "lengths differ": (self.f, gain[:2], ripple, 1e3),
            "no frequency": (self.f, gain, ripple, 0),
        }
        for name, arguments in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.rejection_at(*arguments)


class FrequencyLabelTest(unittest.TestCase):

    def test_labels(self):
        self.assertEqual(measure.frequency_label(1e3), "1k")
        self.assertEqual(measure.frequency_label(1e5), "100k")
        self.assertEqual(measure.frequency_label(2e6), "2meg")
        self.assertEqual(measure.frequency_label(50), "50")

    def test_no_frequency_fails(self):
        for freq in (0, -1e3):
            with self.assertRaises(MeasureError):
                measure.frequency_label(freq)


class StepResistanceTest(unittest.TestCase):
    # a node resting at 2 mV, 70 kohm to its level with tau = 0.5 us, 100 nA from 10 us
    t = np.linspace(0, 30e-6, 3001)

    def node(self, tau=0.5e-6, resistance=70e3, current=100e-9, level=2e-3):
        return first_order_step(self.t, 10e-6, level, level + resistance * current, tau)

    def test_known_resistance(self):
        level, resistance = measure.step_resistance(self.t, self.node(), (6e-6, 10e-6), (16e-6, 20e-6), 100e-9)
        self.assertAlmostEqual(level, 2e-3, places=12)
        self.assertAlmostEqual(resistance / 70e3, 1, delta=1e-6)

    def test_factor_two_shows(self):
        _, resistance = measure.step_resistance(self.t, self.node(), (6e-6, 10e-6), (16e-6, 20e-6), 200e-9)
        self.assertAlmostEqual(resistance / 35e3, 1, delta=1e-6)

    def test_node_moving_against_the_current_fails(self):
        with self.assertRaises(MeasureError):
            measure.step_resistance(self.t, self.node(), (6e-6, 10e-6), (16e-6, 20e-6), -100e-9)

    def test_unsettled_or_drifting_node_fails(self):
        with self.assertRaises(MeasureError):
            measure.step_resistance(self.t, self.node(tau=5e-6), (6e-6, 10e-6), (16e-6, 20e-6), 100e-9)
        drifting = self.node() + np.where(self.t < 10e-6, 2e-3 * self.t / 10e-6, 2e-3)
        with self.assertRaises(MeasureError):
            measure.step_resistance(self.t, drifting, (6e-6, 10e-6), (16e-6, 20e-6), 100e-9)

    def test_bad_windows_or_current_fail(self):
        cases = {
            "window past the record": ((6e-6, 10e-6), (26e-6, 31e-6), 100e-9),
            "windows out of order": ((16e-6, 20e-6), (6e-6, 10e-6), 100e-9),
            "empty window": ((6e-6, 6e-6), (16e-6, 20e-6), 100e-9),
            "zero current": ((6e-6, 10e-6), (16e-6, 20e-6), 0),
            "no step": ((2e-6, 4e-6), (6e-6, 8e-6), 100e-9),
        }
        for name, (before, after, current) in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.step_resistance(self.t, self.node(), before, after, current)


class RippleAndResistanceCommandLineTest(unittest.TestCase):

    def setUp(self):
        import tempfile
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, header, rows):
        path = Path(self.folder.name) / name
        path.write_text(" ".join(header) + " \n" + "".join(" ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))
        return path

    def ac(self, name, values, f=(1e3, 1e4, 1e5)):
        values = np.asarray(values, dtype=complex)
        return self.write(name, ["frequency", "re", "im"], np.column_stack([f, values.real, values.imag]))

    def test_ripple(self):
        # gain 2 V/V; supply 2 mV/V at 1 kHz and 20 mV/V at 100 kHz; y common mode 20 uV/V throughout
        gain = self.ac("gain.dat", [2, 2, 2 - 0.1j])
        supply = self.ac("supply.dat", [2e-3j, 1e-2, -2e-2 * (2 - 0.1j) / 2])
        ycm = self.ac("ycm.dat", [2e-5, 2e-5, 2e-5 * (2 - 0.1j) / 2])
        done, figures = run_cli("ripple", gain, "--against", f"psrr={supply}", f"cmrr_y={ycm}", "--freq", "1e3", "1e5")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(set(figures), {"psrr_1k_db", "psrr_100k_db", "cmrr_y_1k_db", "cmrr_y_100k_db"})
        self.assertAlmostEqual(figures["psrr_1k_db"], 60, delta=1e-4)
        self.assertAlmostEqual(figures["psrr_100k_db"], 40, delta=1e-4)
        self.assertAlmostEqual(figures["cmrr_y_1k_db"], 100, delta=1e-4)
        self.assertAlmostEqual(figures["cmrr_y_100k_db"], 100, delta=1e-4)

    def test_resistance(self):
        t = np.linspace(0, 30e-6, 3001)
        outp = first_order_step(t, 10e-6, 2e-3, 2e-3 + 7e-3, 0.5e-6)
        record = self.write("pd.dat", ["time", "outp"], np.column_stack([t, outp]))
        done, figures = run_cli("resistance", record, "--y", "outp", "--before", "6e-6", "10e-6",
                                "--after", "16e-6", "20e-6", "--current", "100e-9", "--prefix", "outp_")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(set(figures), {"outp_step_mv", "outp_resistance_kohm"})
        self.assertAlmostEqual(figures["outp_resistance_kohm"], 70, delta=1e-3)
        self.assertAlmostEqual(figures["outp_step_mv"], 7, delta=1e-4)

    def test_failures_exit_non_zero(self):
        gain = self.ac("gain.dat", [2, 2, 2])
        shifted = self.ac("shifted.dat", [1e-3, 1e-3, 1e-3], f=(1e3, 1e4, 2e5))
        flat = self.ac("flat.dat", [0, 0, 0])
        t = np.linspace(0, 30e-6, 3001)
        slow = self.write("slow.dat", ["time", "outp"],
                          np.column_stack([t, first_order_step(t, 10e-6, 0, 7e-3, 5e-6)]))
        cases = {
            "frequencies differ": ("ripple", gain, "--against", f"psrr={shifted}", "--freq", "1e3"),
            "frequency not in the record": ("ripple", gain, "--against", f"psrr={gain}", "--freq", "2e3"),
            "zero ripple": ("ripple", gain, "--against", f"psrr={flat}", "--freq", "1e3"),
            "missing ripple record": ("ripple", gain, "--against", f"psrr={CASES / 'missing.dat'}", "--freq", "1e3"),
            "garbled ripple record": ("ripple", gain, "--against", f"psrr={CASES / 'garbled_line.dat'}",
                                      "--freq", "1e3"),
            "ripple without a name": ("ripple", gain, "--against", str(gain), "--freq", "1e3"),
            "unsettled node": ("resistance", slow, "--y", "outp", "--before", "6e-6", "10e-6",
                               "--after", "16e-6", "20e-6", "--current", "100e-9"),
            "missing column": ("resistance", slow, "--y", "outn", "--before", "6e-6", "10e-6",
                               "--after", "16e-6", "20e-6", "--current", "100e-9"),
            "garbled record": ("resistance", CASES / "garbled_line.dat", "--before", "6e-6", "10e-6",
                               "--after", "16e-6", "20e-6", "--current", "100e-9"),
        }
        for name, arguments in cases.items():
            with self.subTest(name):
                done, figures = run_cli(*arguments)
                self.assertNotEqual(done.returncode, 0)
                self.assertEqual(figures, {})
                self.assertIn("measure.py", done.stderr)


if __name__ == "__main__":
    unittest.main()
