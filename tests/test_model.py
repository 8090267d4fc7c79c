# ==============================================================================
# test_model.py : model characterisation figures and the model itself
# ==============================================================================
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import records  # noqa: E402
import spreads  # noqa: E402
from measure import MeasureError  # noqa: E402

SPREADS = {"offset_sigma_v": 0.006, "feedthrough_sigma": 0.004, "samples": 40.0, "corner": "slow",
           "run": "make model-spreads on commit 0000000"}


def second_order_record(fn, zeta, sign=1.0):
    f = np.logspace(3, 8, 201)
    s = 2j * np.pi * f
    wn = 2 * np.pi * fn
    response = sign * 2.0 * wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    return f, response.real, response.imag


class CubicFit(unittest.TestCase):

    def test_known_cubic(self):
        y = np.linspace(-0.15, 0.15, 61)
        current = 2e-6 + 9.5e-6 * y + 4e-6 * y ** 2 + 1.1e-6 * y ** 3
        c0, c1, c2, c3 = characterise.cubic_fit(y, current)
        self.assertAlmostEqual(c0, 2e-6, delta=1e-14)
        self.assertAlmostEqual(c1, 9.5e-6, delta=1e-12)
        self.assertAlmostEqual(c2, 4e-6, delta=1e-11)
        self.assertAlmostEqual(c3, 1.1e-6, delta=1e-10)
        g1, g3 = characterise.odd_fit(y, current)
        self.assertAlmostEqual(g1, 9.5e-6, delta=1e-12)
        self.assertAlmostEqual(g3, 1.1e-6, delta=1e-10)

    def test_negative_terms_keep_their_sign(self):
        y = np.linspace(-0.15, 0.15, 61)
        c0, c1, _, _ = characterise.cubic_fit(y, -3e-9 - 9.5e-6 * y)
        self.assertAlmostEqual(c0, -3e-9, delta=1e-15)
        self.assertAlmostEqual(c1, -9.5e-6, delta=1e-12)

    def test_one_sided_sweep_fails(self):
        with self.assertRaises(MeasureError):
            characterise.odd_fit(np.linspace(0.01, 0.15, 10), np.linspace(0, 1, 10))

    def test_short_or_nan_sweep_fails(self):
        with self.assertRaises(MeasureError):
            characterise.cubic_fit([-0.1, 0, 0.1], [1, 2, 3])
        y = np.linspace(-0.15, 0.15, 7)
        current = y.copy()
        current[3] = np.nan
        with self.assertRaises(MeasureError):
            characterise.cubic_fit(y, current)


class OpenLoop(unittest.TestCase):

    def record(self, gain, pole_hz, sign=1):
        f = np.logspace(0, 9, 181)
        response = sign * gain / (1 + 1j * f / pole_hz)
        return f, response.real, response.imag

    def test_single_pole(self):
        gain, unity = characterise.open_loop(*self.record(1000, 20e3))
        self.assertAlmostEqual(gain, 1000, delta=0.1)
        # unity-gain frequency of a single pole is A0 * fp
        self.assertAlmostEqual(unity / 20e6, 1, delta=0.01)

    def test_inverted_gain_fails(self):
        with self.assertRaises(MeasureError):
            characterise.open_loop(*self.record(1000, 20e3, sign=-1))

    def test_gain_below_one_fails(self):
        with self.assertRaises(MeasureError):
            characterise.open_loop(*self.record(0.5, 20e3))

    def test_never_below_one_fails(self):
        f = np.logspace(0, 3, 31)
        with self.assertRaises(MeasureError):
            characterise.open_loop(f, np.full_like(f, 100.0), np.zeros_like(f))


class SecondOrder(unittest.TestCase):

    def test_known_responses(self):
        for fn, zeta in ((2.6e6, 0.88), (2.8e6, 0.5), (2.5e6, 1.3)):
            with self.subTest(fn=fn, zeta=zeta):
                found_fn, found_zeta = characterise.second_order(*second_order_record(fn, zeta))
                self.assertAlmostEqual(found_fn / fn, 1, delta=0.005)
                self.assertAlmostEqual(found_zeta / zeta, 1, delta=0.005)

    def test_inverted_record_gives_the_same_fit(self):
        found_fn, found_zeta = characterise.second_order(*second_order_record(2.6e6, 0.88, sign=-1))
        self.assertAlmostEqual(found_fn / 2.6e6, 1, delta=0.005)
        self.assertAlmostEqual(found_zeta / 0.88, 1, delta=0.005)

    def test_f3db(self):
        # zeta 1/sqrt(2) puts -3 dB at fn, zeta 1 at fn * sqrt(sqrt(2) - 1)
        self.assertAlmostEqual(characterise.second_order_f3db(2e6, 2 ** -0.5), 2e6, delta=1)
        self.assertAlmostEqual(characterise.second_order_f3db(2e6, 1.0), 2e6 * np.sqrt(np.sqrt(2) - 1), delta=1)
        self.assertAlmostEqual(characterise.second_order_f3db(2e6, 0.5), 2e6 * np.sqrt(0.5 + np.sqrt(1.25)),
                               delta=1)

    def test_fit_keeps_the_record_f3db(self):
        f = np.logspace(3, 8, 201)
        s = 2j * np.pi * f
        # a pole and a delay: phase beyond one pole's
        response = 1 / (1 + s / (2 * np.pi * 2e6)) * np.exp(-s * 30e-9)
        fn, zeta = characterise.second_order(f, response.real, response.imag)
        f3 = characterise.bandwidth(f, response.real, response.imag)
        self.assertAlmostEqual(characterise.second_order_f3db(fn, zeta) / f3, 1, delta=1e-6)

    def test_single_pole_fails(self):
        f = np.logspace(3, 8, 201)
        response = 1 / (1 + 1j * f / 2e6)
        with self.assertRaises(MeasureError):
            characterise.second_order(f, response.real, response.imag)

    def test_lag_past_180_fails(self):
        f = np.logspace(3, 8, 201)
        s = 2j * np.pi * f
        response = 1 / (1 + s / (2 * np.pi * 2e6)) * np.exp(-s * 300e-9)
        with self.assertRaises(MeasureError):
            characterise.second_order(f, response.real, response.imag)

    def test_garbled_record_fails(self):
        f, re_part, im_part = second_order_record(2.6e6, 0.88)
        re_part[5] = np.nan
        with self.assertRaises(MeasureError):
            characterise.second_order(f, re_part, im_part)
        with self.assertRaises(MeasureError):
            characterise.second_order(f[:2], re_part[:2], im_part[:2])
        with self.assertRaises(MeasureError):
            characterise.second_order_f3db(2e6, -0.5)


class Settling(unittest.TestCase):

    def record(self):
        t = np.linspace(0, 4e-6, 4001)
        after = np.clip(t - 100e-9, 0, None)
        fast = 10e-6 * (1 - np.exp(-after / 40e-9))
        slow = 0.8 * (1 - np.exp(-after / 60e-9))
        return t, fast, slow

    def test_latest_in_both_orders(self):
        t, fast, slow = self.record()
        for columns in ({"iota": fast, "v(vsref)": slow}, {"v(vsref)": slow, "iota": fast}):
            with self.subTest(order=list(columns)):
                name, seconds = characterise.latest_settling(t, columns, 100e-9)
                self.assertEqual(name, "v(vsref)")
                # 1% of final after tau * ln(100)
                self.assertAlmostEqual(seconds / (60e-9 * np.log(100)), 1, delta=0.01)

    def test_no_outputs_or_nan_fails(self):
        t, fast, _ = self.record()
        with self.assertRaises(MeasureError):
            characterise.latest_settling(t, {}, 100e-9)
        fast[2000] = np.nan
        with self.assertRaises(MeasureError):
            characterise.latest_settling(t, {"iota": fast}, 100e-9)


class RailDetector(unittest.TestCase):

    def sweep(self, trip):
        vdd = np.arange(0.2, 1.4005, 0.001)
        clear = np.where(vdd > trip, vdd / 2, -vdd / 2) + 0.001
        return vdd, clear

    def test_known_trip(self):
        for trip in (0.53, 0.76):
            with self.subTest(trip=trip):
                self.assertAlmostEqual(characterise.trip_voltage(*self.sweep(trip)), trip, delta=0.002)

    def test_last_rise_wins(self):
        vdd, clear = self.sweep(0.68)
        # a low-supply glitch of the NOR output
        clear[(vdd > 0.25) & (vdd < 0.3)] = 0.05
        self.assertAlmostEqual(characterise.trip_voltage(vdd, clear), 0.68, delta=0.002)

    def test_never_rises_or_falls_back_fails(self):
        vdd, clear = self.sweep(0.68)
        with self.assertRaises(MeasureError):
            characterise.trip_voltage(vdd, -np.abs(clear))
        clear[-5:] = -0.1
        with self.assertRaises(MeasureError):
            characterise.trip_voltage(vdd, clear)

    def test_garbled_sweep_fails(self):
        vdd, clear = self.sweep(0.68)
        with self.assertRaises(MeasureError):
            characterise.trip_voltage(vdd[::-1], clear[::-1])
        clear[100] = np.nan
        with self.assertRaises(MeasureError):
            characterise.trip_voltage(vdd, clear)

    def edges(self, pd_fall, clear_rise):
        t = np.arange(0, 1e-6, 1e-9)
        pd = np.where(t < pd_fall, 0.6, -0.6)
        clear = np.where((t > clear_rise) | (t < 50e-9), 0.6, -0.6)
        return t, pd, clear

    def test_known_delay(self):
        for rise in (320e-9, 450e-9):
            with self.subTest(rise=rise):
                delay = characterise.clear_delay(*self.edges(200e-9, rise))
                self.assertAlmostEqual(delay, rise - 200e-9, delta=1.1e-9)

    def test_missing_edge_fails(self):
        t, pd, clear = self.edges(200e-9, 400e-9)
        with self.assertRaises(MeasureError):
            characterise.clear_delay(t, np.full_like(t, 0.6), clear)
        with self.assertRaises(MeasureError):
            characterise.clear_delay(t, pd, np.where(t < 50e-9, 0.6, -0.6))


class Gains(unittest.TestCase):

    def test_conversion_gain(self):
        # 13.33 / V at x = 150 mV, y = +/-75 mV gives +/-150 mV
        self.assertAlmostEqual(characterise.conversion_gain(0.15, -0.15), 13.333, places=3)
        self.assertAlmostEqual(characterise.conversion_gain(-0.15, 0.15), -13.333, places=3)

    def test_error_in_both_orders(self):
        self.assertAlmostEqual(characterise.error_pct(10.3, 10.0), 3.0, places=9)
        self.assertAlmostEqual(characterise.error_pct(10.0, 10.3), 0.3 / 10.3 * 100, places=9)
        self.assertAlmostEqual(characterise.gain_error_pct(2.2e6, 2.0e6), 10.0, places=9)

    def test_opposite_sign_is_a_large_error(self):
        self.assertAlmostEqual(characterise.error_pct(-10.0, 10.0), 200.0, places=9)

    def test_zero_transistor_gain_fails(self):
        with self.assertRaises(MeasureError):
            characterise.error_pct(10.0, 0.0)
        with self.assertRaises(MeasureError):
            characterise.error_pct(float("nan"), 10.0)


class Parameters(unittest.TestCase):

    CORE = {"c0": 2e-9, "g1": 1.5e-6, "g3": -0.75e-6, "gx": -1e-8}

    def values(self, **changes):
        arguments = {"core": self.CORE, "rf": 200e3, "ota_gain": 999.0, "response": (2.6e6, 0.88),
                     "bias_settle_s": 270e-9, "trip_v": 0.68, "clear_delay_s": 167e-9, "spreads": SPREADS}
        arguments.update(changes)
        return characterise.parameters(**arguments)

    def test_known_parameters(self):
        values = self.values()
        gain = 200e3 * 0.999
        # 10 uA/V^2 through 200 kohm, less 0.1% for A = 999
        self.assertAlmostEqual(values["K"], 1.5e-6 / 0.15 * gain, places=9)
        self.assertAlmostEqual(values["C3"], -0.5)
        # constant term at full-scale x, less the feedthrough there
        self.assertAlmostEqual(values["OFFSET"], (2e-9 + 1e-8 * 0.15) * gain, places=12)
        self.assertAlmostEqual(values["FEEDTHROUGH"], -1e-8 * gain, places=12)
        self.assertEqual(values["FN_MHZ"], 2.6)
        self.assertEqual(values["ZETA"], 0.88)
        self.assertAlmostEqual(values["BIAS_SETTLE_NS"], 270.0)
        self.assertAlmostEqual(values["CLEAR_DELAY_NS"], 167.0)
        self.assertEqual(values["RAIL_DETECT_V"], 0.68)
        self.assertEqual(values["OFFSET_SIGMA"], 0.006)
        self.assertEqual(values["FEEDTHROUGH_SIGMA"], 0.004)

    def test_out_of_range_fails(self):
        for changes in ({"rf": -1.0}, {"ota_gain": 0.5}, {"response": (2.6e6, -0.1)},
                        {"bias_settle_s": 0.0}, {"trip_v": -0.7}, {"clear_delay_s": 0.0}):
            with self.subTest(changes=changes), self.assertRaises(MeasureError):
                self.values(**changes)

    def test_package_names_and_lines(self):
        text = characterise.package(self.values(), "typ", SPREADS)
        for name in ("K", "C3", "OFFSET", "FEEDTHROUGH", "OFFSET_SIGMA", "FEEDTHROUGH_SIGMA", "FN_MHZ", "ZETA",
                     "BIAS_SETTLE_NS", "RAIL_DETECT_V", "CLEAR_DELAY_NS"):
            self.assertRegex(text, rf"localparam real {name} +=")
        self.assertIn("make model-spreads on commit 0000000", text)
        self.assertTrue(all(len(line) <= 80 for line in text.splitlines()))


class Spreads(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def write(self, text):
        path = self.folder / "spreads.toml"
        path.write_text(text)
        return path

    def test_round_trip(self):
        text = spreads.spreads_file([0.004, -0.006, 0.001, 0.009], [0.002, -0.001, 0.003, 0.0],
                                    "slow", "make model-spreads on commit 1234567")
        values = characterise.read_spreads(self.write(text))
        self.assertAlmostEqual(values["offset_sigma_v"], np.std([0.004, -0.006, 0.001, 0.009], ddof=1), places=8)
        self.assertAlmostEqual(values["feedthrough_sigma"], np.std([0.002, -0.001, 0.003, 0.0], ddof=1), places=8)
        self.assertEqual(values["samples"], 4)
        self.assertEqual(values["corner"], "slow")
        self.assertEqual(values["run"], "make model-spreads on commit 1234567")

    def test_missing_or_garbled_file_fails(self):
        good = spreads.spreads_file([0.004, -0.006, 0.001], [0.002, -0.001, 0.003], "slow", "run")
        cases = [good.replace("offset_sigma_v", "offset_sd_v"),
                 good.replace("feedthrough_sigma = ", "feedthrough_sigma = -"),
                 good.replace('corner = "slow"', "corner = 3"),
                 good.replace("samples = 3", "samples = true"),
                 good + "\n[[[\n"]
        for text in cases:
            with self.subTest(text=text[-60:]), self.assertRaises(MeasureError):
                characterise.read_spreads(self.write(text))
        with self.assertRaises(MeasureError):
            characterise.read_spreads(self.folder / "none.toml")

    def test_spread(self):
        mean, sigma = spreads.spread([1.0, 2.0, 3.0, 6.0])
        self.assertAlmostEqual(mean, 3.0)
        self.assertAlmostEqual(sigma, np.sqrt(14 / 3))
        for values in ([1.0, 2.0], [1.0, np.nan, 2.0]):
            with self.subTest(values=values), self.assertRaises(MeasureError):
                spreads.spread(values)

    def tone(self, amplitude, phase_deg=0.0, offset=0.003):
        t = np.linspace(0, 30e-6, 1501)
        return t, offset + amplitude * np.sin(2 * np.pi * 100e3 * t - np.radians(phase_deg))

    def test_signed_feedthrough(self):
        # 0.6 mV in phase with a 150 mV sine is +0.004, in anti-phase -0.004
        for amplitude in (0.6e-3, -0.6e-3):
            with self.subTest(amplitude=amplitude):
                found = spreads.sine_feedthrough(*self.tone(amplitude, phase_deg=4))
                self.assertAlmostEqual(found, amplitude / 0.15, delta=1e-6)

    def test_quadrature_tone_fails(self):
        for phase_deg in (90, -75):
            with self.subTest(phase_deg=phase_deg), self.assertRaises(MeasureError):
                spreads.sine_feedthrough(*self.tone(0.6e-3, phase_deg=phase_deg))

    def test_floor_tone_is_zero(self):
        self.assertEqual(spreads.sine_feedthrough(*self.tone(0.0)), 0.0)

    def test_short_record_fails(self):
        t, out = self.tone(0.6e-3)
        with self.assertRaises(MeasureError):
            spreads.sine_feedthrough(t[t < 20e-6], out[t < 20e-6])

    def sample(self, number, offset, amplitude):
        folder = self.folder / f"slow_sample_{number}"
        folder.mkdir()
        (folder / "offset.dat").write_text(f" offset\n {offset:.9e}\n")
        t, out = self.tone(amplitude)
        rows = "\n".join(f" {time:.9e} {value:.9e}" for time, value in zip(t, out))
        (folder / "feedthrough.dat").write_text(" time out\n" + rows + "\n")

    def test_samples_from_folders(self):
        for number, (offset, amplitude) in enumerate(((0.004, 0.3e-3), (-0.002, -0.6e-3), (0.001, 0.15e-3)),
                                                     start=1):
            self.sample(number, offset, amplitude)
        self.assertEqual(spreads.offsets(self.folder, "slow", 3), [0.004, -0.002, 0.001])
        found = spreads.feedthroughs(self.folder, "slow", 3)
        np.testing.assert_allclose(found, [0.002, -0.004, 0.001], atol=1e-7)

    def test_missing_sample_fails(self):
        self.sample(1, 0.004, 0.3e-3)
        self.sample(3, 0.001, 0.3e-3)
        with self.assertRaises(MeasureError):
            spreads.offsets(self.folder, "slow", 3)
        with self.assertRaises(MeasureError):
            spreads.feedthroughs(self.folder, "slow", 3)

    def test_two_operating_points_fail(self):
        self.sample(1, 0.004, 0.3e-3)
        (self.folder / "slow_sample_1" / "offset.dat").write_text(" offset\n 1e-3\n 2e-3\n")
        with self.assertRaises(MeasureError):
            spreads.offsets(self.folder, "slow", 1)


class Printed(unittest.TestCase):

    def test_last_value_wins(self):
        text = "rf = 1.0e5\nnoise\nrf = 2.12e+05\n"
        self.assertEqual(characterise.printed_value(text, "rf"), 2.12e5)

    def test_missing_fails(self):
        with self.assertRaises(MeasureError):
            characterise.printed_value("cf = 1e-12\n", "rf")

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            characterise.printed_value("rf = 2.1e5kohm\n", "rf")
        with self.assertRaises(MeasureError):
            characterise.printed_value("rf = nan\n", "rf")


class Records(unittest.TestCase):

    def test_function_error(self):
        # cos 60 halves the DC product's half: 0.3 V product, 75 mV ideal
        self.assertAlmostEqual(records.function_error_pct(0.075, 0.3, 60), 0.0, places=9)
        self.assertAlmostEqual(records.function_error_pct(0.0675, 0.3, 60), 5.0, places=9)
        self.assertAlmostEqual(records.function_error_pct(-0.075, 0.3, 120), 0.0, places=9)
        # a swapped sign at 120 degrees is a whole 100%
        self.assertAlmostEqual(records.function_error_pct(0.075, 0.3, 120), 100.0, places=9)

    def test_zero_product_fails(self):
        with self.assertRaises(MeasureError):
            records.function_error_pct(0.075, 0.0, 60)

    def test_columns_under_header(self):
        text = "noise\ny out\n-0.1 -0.2\n0 0\n0.1 0.2\nmodel_tb.sv:85: $finish called\n"
        y, out = records.read_columns(text, ["y", "out"])
        self.assertEqual(list(y), [-0.1, 0, 0.1])
        self.assertEqual(list(out), [-0.2, 0, 0.2])

    def test_missing_header_or_rows_fail(self):
        with self.assertRaises(MeasureError):
            records.read_columns("-0.1 -0.2\n0 0\n0.1 0.2\n", ["y", "out"])
        with self.assertRaises(MeasureError):
            records.read_columns("y out\n-0.1 -0.2\n0 zero\n0.1 0.2\n", ["y", "out"])
        with self.assertRaises(MeasureError):
            records.read_columns("y out\n-0.1 nan\n0 0\n0.1 0.2\n", ["y", "out"])


class Model(unittest.TestCase):
    """The model in Icarus, with a package of known parameters."""

    VALUES = {"K": 13.0, "C3": 2.0, "OFFSET": 0.0, "FEEDTHROUGH": 0.0, "OFFSET_SIGMA": 0.006,
              "FEEDTHROUGH_SIGMA": 0.004, "FN_MHZ": 2.6, "ZETA": 0.88, "VOCM": 0.5, "IBIAS_NOMINAL": 10e-6,
              "BIAS_SETTLE_NS": 270.0, "RAIL_DETECT_V": 0.68, "CLEAR_DELAY_NS": 167.0}

    def run_bench(self, bench, *plusargs, **changes):
        values = dict(self.VALUES, **changes)
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "conquad_params.sv").write_text(characterise.package(values, "test", SPREADS))
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(folder / "conquad_params.sv"),
                            str(ROOT / "rtl" / "conquad_seq.sv"), str(ROOT / "model" / "conquad.sv"),
                            str(bench)], check=True)
            result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")] + list(plusargs),
                                    capture_output=True, text=True, check=True)
        return result.stdout

    def run_model(self, **changes):
        text = self.run_bench(ROOT / "model" / "model_tb.sv", "+mode=gain", "+vdd=1.2", **changes)
        return characterise.printed_value(text, "vout_pos"), characterise.printed_value(text, "vout_neg")

    def test_product_with_cubic_offset_and_feedthrough(self):
        positive, negative = self.run_model(OFFSET=0.01, FEEDTHROUGH=0.02)
        # K x y (1 + C3 y^2) + OFFSET + FEEDTHROUGH x at x = 0.15, y = +/-0.075
        product = 13.0 * 0.15 * 0.075 * (1 + 2.0 * 0.075 ** 2)
        common = 0.01 + 0.02 * 0.15
        self.assertAlmostEqual(positive, product + common, delta=1e-6)
        self.assertAlmostEqual(negative, -product + common, delta=1e-6)

    def test_gain_sign_follows_k(self):
        positive, negative = self.run_model(K=-13.0, C3=0.0)
        self.assertLess(positive, 0)
        self.assertGreater(negative, 0)

    def test_instance_offset_and_feedthrough(self):
        text = self.run_bench(CASES / "model_instances_tb.sv", OFFSET=0.002, FEEDTHROUGH=-0.01)
        out = {name: characterise.printed_value(text, name)
               for name in ("nominal_pos", "nominal_neg", "channel_pos", "channel_neg")}
        product = 13.0 * 0.15 * 0.05 * (1 + 2.0 * 0.05 ** 2)
        # the default instance carries the package's 2 mV and -0.01 x
        self.assertAlmostEqual(out["nominal_pos"], product + 0.002 - 0.01 * 0.15, delta=1e-6)
        self.assertAlmostEqual(out["nominal_neg"], -product + 0.002 + 0.01 * 0.15, delta=1e-6)
        # the other its own 12 mV and 0.03 x
        self.assertAlmostEqual(out["channel_pos"], product + 0.012 + 0.03 * 0.15, delta=1e-6)
        self.assertAlmostEqual(out["channel_neg"], -product + 0.012 - 0.03 * 0.15, delta=1e-6)

    def model_f3db(self, fn_mhz, zeta, **changes):
        text = self.run_bench(ROOT / "model" / "model_tb.sv", "+mode=ac", "+fstart_hz=100e3", "+fstop_hz=20e6",
                              "+points=31", FN_MHZ=fn_mhz, ZETA=zeta, **changes)
        f, re_part, im_part = records.read_columns(text, ["frequency", "re", "im"])
        # at 100 kHz, the phasor is K x = 1.95, lagging y by about 2 zeta f/fn
        self.assertAlmostEqual(np.hypot(re_part[0], im_part[0]), 13.0 * 0.15, delta=0.02)
        self.assertAlmostEqual(im_part[0] / re_part[0], -2 * zeta * 0.1 / fn_mhz, delta=0.01)
        return characterise.bandwidth(f, re_part, im_part)

    def test_response_bandwidth(self):
        for fn_mhz, zeta in ((2.6, 0.5), (2.0, 1.2)):
            with self.subTest(fn_mhz=fn_mhz, zeta=zeta):
                expected = characterise.second_order_f3db(fn_mhz * 1e6, zeta)
                self.assertAlmostEqual(self.model_f3db(fn_mhz, zeta) / expected, 1, delta=0.01)

    def test_response_bandwidth_ignores_offset(self):
        # 0.7 V of offset and feedthrough at full-scale x against a 20 mV tone
        expected = characterise.second_order_f3db(2.6e6, 0.88)
        self.assertAlmostEqual(self.model_f3db(2.6, 0.88, OFFSET=0.1, FEEDTHROUGH=-4.0) / expected, 1,
                               delta=0.01)

    def test_early_release_leaves_no_output(self):
        # the sequencer releases 1200 ns after EN
        self.run_model(BIAS_SETTLE_NS=1150.0)
        with self.assertRaisesRegex(MeasureError, "nan"):
            self.run_model(BIAS_SETTLE_NS=1250.0)

    def test_clear_delay_and_rail(self):
        for delay in (167.0, 240.0):
            with self.subTest(delay=delay):
                text = self.run_bench(CASES / "model_clear_tb.sv", CLEAR_DELAY_NS=delay)
                released = [float(value) for value in re.findall(r"clear_released = (\S+)", text)]
                # after PD's fall at 1000 ns, then after the supply passes the trip at 8000 ns
                self.assertEqual(len(released), 2, text)
                self.assertAlmostEqual(released[0], 1000 + delay, delta=1.0)
                self.assertAlmostEqual(released[1], 8000 + delay, delta=1.0)
        text = self.run_bench(CASES / "model_clear_tb.sv", RAIL_DETECT_V=0.4)
        released = [float(value) for value in re.findall(r"clear_released = (\S+)", text)]
        # a supply of 0.5 V is above a 0.4 V trip
        self.assertAlmostEqual(released[1], 5000 + 167, delta=1.0)


if __name__ == "__main__":
    unittest.main()
