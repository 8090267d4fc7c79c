# ==============================================================================
# test_results.py : results tables of a sign-off run
# ==============================================================================
import json
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402

ROWS = [
    {"name": "gain", "about": "Gain", "min": 40, "unit": "dB"},
    {"name": "noise", "about": "Noise", "max": 200, "unit": "uV"},
    {"name": "band", "about": "Band", "min": 1, "unit": "MHz", "stretch": True},
]


class Tables(unittest.TestCase):

    def values(self, samples):
        return {"gain": [("typ", 55.0, "schematic"), ("slow", 48.0, "schematic"), ("fast", 61.0, "schematic")]
                + samples,
                "noise": [("typ", 120.0, "layout"), ("slow", 180.0, "layout"), ("fast", 90.0, "layout")],
                "band": [("typ", 0.8, "schematic")]}

    def test_worst_follows_the_limit(self):
        values = self.values([])
        self.assertEqual(results.worst(ROWS[0], values["gain"]), ("slow", 48.0))
        self.assertEqual(results.worst(ROWS[1], values["noise"]), ("slow", 180.0))

    def test_worst_in_both_orders(self):
        entries = [("a", 1.0, ""), ("b", 2.0, "")]
        for order in (entries, entries[::-1]):
            self.assertEqual(results.worst({"name": "x", "max": 3}, order), ("b", 2.0))
            self.assertEqual(results.worst({"name": "x", "min": 0}, order), ("a", 1.0))

    def test_worst_of_a_window_is_nearest_either_bound(self):
        row = {"name": "x", "min": 270, "max": 330}
        high, low = ("fast", 325.0, ""), ("slow", 280.0, "")
        for order in ([high, low], [low, high]):
            self.assertEqual(results.worst(row, order), ("fast", 325.0))
        self.assertEqual(results.worst(row, [high, ("typ", 260.0, "")]), ("typ", 260.0))

    def test_full_table_places_corners_and_samples(self):
        samples = [(f"slow sample {index}", 50.0 - index, "schematic") for index in range(1, 6)]
        lines = results.full_table(ROWS, self.values(samples), {"gain": "pass", "noise": "fail"})
        self.assertIn("| Gain | at least 40 | 55 | 48 | 61 | worst of 5: 45 (slow sample 5) | dB |", lines[2])
        self.assertIn("| extracted core | missed |", lines[3])
        self.assertTrue(lines[4].endswith("| stretch, missed |"))

    def test_worst_table(self):
        lines = results.worst_table(ROWS, self.values([]), {"gain": "pass", "noise": "pass"})
        self.assertEqual(lines[2], "| Gain | at least 40 | 48 | dB | slow | met |")
        self.assertEqual(lines[3], "| Noise | at most 200 | 180 | uV | slow | met |")

    def test_row_without_values_is_not_run(self):
        lines = results.worst_table(ROWS[:1], {}, {})
        self.assertEqual(lines[2], "| Gain | at least 40 | - | dB |  | not run |")


class Inputs(unittest.TestCase):

    def test_missing_or_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "values.csv"
            with self.assertRaises(results.ResultsError):
                results.load_values(path)
            path.write_text("row,where,value,unit,netlist\ngain,typ,55 dB,dB,schematic\n")
            with self.assertRaises(results.ResultsError):
                results.load_values(path)
            path.write_text("gain,typ,55\n")
            with self.assertRaises(results.ResultsError):
                results.load_values(path)

    def test_report_without_spec_items_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "report.json"
            path.write_text(json.dumps({"checks": {}}))
            with self.assertRaises(results.ResultsError):
                results.load_status(path)
            path.write_text("{garbled")
            with self.assertRaises(results.ResultsError):
                results.load_status(path)

    def test_printed_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "command.log"
            path.write_text("gain_error_pct = 0.0105\nc3 = -0.25\nnoise line\n")
            self.assertEqual(results.printed_figures(path), {"gain_error_pct": 0.0105, "c3": -0.25})
            path.write_text("c3 = 0.1x\n")
            with self.assertRaises(results.ResultsError):
                results.printed_figures(path)
            with self.assertRaises(results.ResultsError):
                results.printed_figures(pathlib.Path(folder) / "missing.log")

    def test_prefix_selects_rows(self):
        rows = [{"name": "iq_phase"}, {"name": "linearity"}, {"name": "iq_active"}]
        self.assertEqual([row["name"] for row in results.select(rows, "iq_")], ["iq_phase", "iq_active"])
        self.assertEqual(results.select(rows, None), rows)
        with self.assertRaises(results.ResultsError):
            results.select(rows, "nothing_")

    def test_document_without_markers_fails(self):
        with self.assertRaises(results.ResultsError):
            results.rewrite("# no tables here\n", pathlib.Path("build/signoff"))


if __name__ == "__main__":
    unittest.main()
