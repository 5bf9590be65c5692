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


def pair(nf=4):
    params = {"w": 28.0, "l": 0.15, "nf": nf}
    return [("xosc.xmn_p", "nfet_01v8_lvt", ["lc_p", "lc_n", "src_p", "vss"], dict(params)),
            ("xosc.xmn_n", "nfet_01v8_lvt", ["lc_n", "lc_p", "src_n", "vss"], dict(params)),
            ("xosc.xmp_p", "pfet_01v8_lvt", ["lc_p", "lc_n", "vdd", "vdd"], {"w": 20.0, "l": 0.35, "nf": 4}),
            ("xosc.xmp_n", "pfet_01v8_lvt", ["lc_n", "lc_p", "vdd", "vdd"], {"w": 20.0, "l": 0.35, "nf": 4})]


class Pair(unittest.TestCase):
    def test_common_centroid_with_dummies(self):
        devices, order = rx_core.split_pairs(pair())
        self.assertEqual(order["xosc.xmn"], ["xosc.xmn_dummy0", "xosc.xmn_p.unit0", "xosc.xmn_n.unit0",
                                             "xosc.xmn_n.unit1", "xosc.xmn_p.unit1", "xosc.xmn_dummy1"])
        byname = {path: (nets, params) for path, _, nets, params in devices}
        self.assertEqual(byname["xosc.xmn_dummy0"][0], ["vss"] * 4)
        self.assertEqual(byname["xosc.xmp_dummy1"][0], ["vdd"] * 4)
        self.assertAlmostEqual(byname["xosc.xmn_dummy0"][1]["w"], 7.0)
        widths = [params["w"] for path, (nets, params) in byname.items() if path.startswith("xosc.xmn_p.")]
        self.assertEqual(widths, [14.0, 14.0])

    def test_odd_fingers_fail(self):
        with self.assertRaises(SystemExit):
            rx_core.split_pairs(pair(nf=3))

    def test_unequal_halves_fail(self):
        devices = pair()
        devices[1] = (*devices[1][:3], {"w": 30.0, "l": 0.15, "nf": 4})
        with self.assertRaises(SystemExit):
            rx_core.split_pairs(devices)


class Tracks(unittest.TestCase):
    def test_mirrored_spans(self):
        self.assertEqual(rx_core.mirrored((-31.0, 10.0), (-9.0, 31.0)), ((-31.0, 10.0), (-10.0, 31.0)))
        self.assertEqual(rx_core.mirrored((-20.0, 5.0), (-9.0, 31.0)), ((-31.0, 9.0), (-9.0, 31.0)))


if __name__ == "__main__":
    unittest.main()
