import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rx_core  # noqa: E402


class WireResistance(unittest.TestCase):
    def test_met5_and_met3_squares(self):
        self.assertAlmostEqual(rx_core.wire_ohm(10.0, 2.0, rx_core.M5), 0.145)
        self.assertAlmostEqual(rx_core.wire_ohm(2.0, 10.0, rx_core.M3), 0.0094)

    def test_bad_width_fails(self):
        with self.assertRaises(ValueError):
            rx_core.wire_ohm(10.0, 0.0, rx_core.M5)
        with self.assertRaises(ValueError):
            rx_core.wire_ohm(-1.0, 2.0, rx_core.M4)


class Resistors(unittest.TestCase):
    def test_kit_widths(self):
        self.assertEqual(rx_core.resistor_model(0.35), "res_high_po_0p35")
        self.assertEqual(rx_core.resistor_model(2.85), "res_high_po_2p85")

    def test_width_between_drawings_fails(self):
        with self.assertRaises(ValueError):
            rx_core.resistor_model(0.7)


if __name__ == "__main__":
    unittest.main()
