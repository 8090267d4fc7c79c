# ==============================================================================
# test_model.py : model characterisation figures and the model itself
# ==============================================================================
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import records  # noqa: E402
from measure import MeasureError  # noqa: E402


class OddFit(unittest.TestCase):

    def test_known_cubic(self):
        y = np.linspace(-0.15, 0.15, 61)
        current = 2e-6 + 9.5e-6 * y + 4e-6 * y ** 2 + 1.1e-6 * y ** 3
        g1, g3 = characterise.odd_fit(y, current)
        self.assertAlmostEqual(g1, 9.5e-6, delta=1e-12)
        self.assertAlmostEqual(g3, 1.1e-6, delta=1e-10)

    def test_negative_gain_keeps_its_sign(self):
        y = np.linspace(-0.15, 0.15, 61)
        g1, g3 = characterise.odd_fit(y, -9.5e-6 * y)
        self.assertAlmostEqual(g1, -9.5e-6, delta=1e-12)

    def test_one_sided_sweep_fails(self):
        with self.assertRaises(MeasureError):
            characterise.odd_fit(np.linspace(0.01, 0.15, 10), np.linspace(0, 1, 10))

    def test_short_or_nan_sweep_fails(self):
        with self.assertRaises(MeasureError):
            characterise.odd_fit([-0.1, 0, 0.1], [1, 2, 3])
        y = np.linspace(-0.15, 0.15, 7)
        current = y.copy()
        current[3] = np.nan
        with self.assertRaises(MeasureError):
            characterise.odd_fit(y, current)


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


class Gains(unittest.TestCase):

    def test_conversion_gain(self):
        # 13.33 / V at x = 150 mV, y = +/-75 mV gives +/-150 mV
        self.assertAlmostEqual(characterise.conversion_gain(0.15, -0.15), 13.333, places=3)
        self.assertAlmostEqual(characterise.conversion_gain(-0.15, 0.15), -13.333, places=3)

    def test_error_in_both_orders(self):
        self.assertAlmostEqual(characterise.gain_error_pct(10.3, 10.0), 3.0, places=9)
        self.assertAlmostEqual(characterise.gain_error_pct(10.0, 10.3), 0.3 / 10.3 * 100, places=9)

    def test_opposite_sign_is_a_large_error(self):
        self.assertAlmostEqual(characterise.gain_error_pct(-10.0, 10.0), 200.0, places=9)

    def test_zero_transistor_gain_fails(self):
        with self.assertRaises(MeasureError):
            characterise.gain_error_pct(10.0, 0.0)
        with self.assertRaises(MeasureError):
            characterise.gain_error_pct(float("nan"), 10.0)


class Parameters(unittest.TestCase):

    def test_gain_and_pole(self):
        values = characterise.parameters(core_g1=1.5e-6 / 0.15 * 0.15, core_g3=0.0, rf=200e3, cf=0.5e-12,
                                         ota_gain=999.0, ota_unity_hz=1e9)
        # 10 uA/V^2 through 200 kohm, less 0.1% for A = 999
        self.assertAlmostEqual(values["K"], 1.5e-6 / 0.15 * 200e3 * 0.999, places=9)
        self.assertAlmostEqual(values["TAU_NS"], 100 + 1 / (2 * np.pi), places=6)

    def test_cubic_term_is_relative(self):
        values = characterise.parameters(2e-6, -1e-6, 200e3, 0.5e-12, 1000.0, 20e6)
        self.assertAlmostEqual(values["C3"], -0.5)

    def test_out_of_range_fails(self):
        with self.assertRaises(MeasureError):
            characterise.parameters(2e-6, 0, -1.0, 0.5e-12, 1000.0, 20e6)
        with self.assertRaises(MeasureError):
            characterise.parameters(2e-6, 0, 200e3, 0.5e-12, 0.5, 20e6)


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

    def run_model(self, k, c3, offset, feedthrough):
        values = {"K": k, "C3": c3, "OFFSET": offset, "FEEDTHROUGH": feedthrough, "TAU_NS": 50.0,
                  "VOCM": 0.5, "IBIAS_NOMINAL": 10e-6, "RAIL_DETECT_V": 0.5,
                  "CLEAR_DELAY_NS": 150.0}
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "conquad_params.sv").write_text(characterise.package(values, "test"))
            subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(folder / "conquad_params.sv"),
                            str(ROOT / "rtl" / "conquad_seq.sv"), str(ROOT / "model" / "conquad.sv"),
                            str(ROOT / "model" / "model_tb.sv")], check=True)
            result = subprocess.run(["vvp", "-n", str(folder / "tb.vvp"), "+mode=gain", "+vdd=1.2"],
                                    capture_output=True, text=True, check=True)
        return (characterise.printed_value(result.stdout, "vout_pos"),
                characterise.printed_value(result.stdout, "vout_neg"))

    def test_product_with_cubic_offset_and_feedthrough(self):
        positive, negative = self.run_model(k=13.0, c3=2.0, offset=0.01, feedthrough=0.02)
        # K x y (1 + C3 y^2) + OFFSET + FEEDTHROUGH x at x = 0.15, y = +/-0.075
        product = 13.0 * 0.15 * 0.075 * (1 + 2.0 * 0.075 ** 2)
        common = 0.01 + 0.02 * 0.15
        self.assertAlmostEqual(positive, product + common, delta=1e-6)
        self.assertAlmostEqual(negative, -product + common, delta=1e-6)

    def test_gain_sign_follows_k(self):
        positive, negative = self.run_model(k=-13.0, c3=0.0, offset=0.0, feedthrough=0.0)
        self.assertLess(positive, 0)
        self.assertGreater(negative, 0)


if __name__ == "__main__":
    unittest.main()
