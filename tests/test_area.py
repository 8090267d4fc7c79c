# ==============================================================================
# test_area.py : known-answer tests of the area estimate
# ==============================================================================
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import area  # noqa: E402

NETLIST = """
.subckt cell A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=10u l=2u ng=2   $ 20 um2
XM2 A B VSS VSS sg13_lv_pmos w=4u l=0.5u ng=1
XR1 A B VSS rppd w=1u l=30u b=0
XC1 A B cap_cmim w=5u l=4u
.ends cell
.subckt other A
XM9 A A 0 0 sg13_lv_nmos w=100u l=100u ng=1
.ends other
"""


class BlockAreasTest(unittest.TestCase):

    def test_known_areas(self):
        gate, resistor, capacitor = area.block_areas(NETLIST, "cell")
        self.assertAlmostEqual(gate, 22.0)
        self.assertAlmostEqual(resistor, 30.0)
        self.assertAlmostEqual(capacitor, 20.0)

    def test_other_subcircuit_stays_out(self):
        self.assertAlmostEqual(area.block_areas(NETLIST, "other")[0], 10000.0)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(area.AreaError):
            area.block_areas(NETLIST, "nocell")

    def test_size_without_unit_fails(self):
        with self.assertRaises(area.AreaError):
            area.block_areas(NETLIST.replace("w=10u", "w=10e-6"), "cell")


class EstimateTest(unittest.TestCase):

    def test_pair_is_about_twice_the_macro(self):
        ratio, rows, totals = area.estimate(23348)
        self.assertAlmostEqual(rows["conquad_core"][3], 23348)
        self.assertGreater(ratio, 1)
        self.assertGreater(totals["conquad_iq"], 1.6 * totals["conquad"])
        self.assertLess(totals["conquad_iq"], 2 * totals["conquad"])


if __name__ == "__main__":
    unittest.main()
