import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            fields = dict(word.split("=") for word in words[6:])
            found[tuple(words[1:6]) + (fields["l"],)] = fields
    return found


class MergeFingers(unittest.TestCase):
    def setUp(self):
        self.text = (ROOT / "tests/cases/extracted_two_fingers.spice").read_text()

    def test_flipped_fingers_sum_per_net(self):
        merged, count = merge_fingers.merge(self.text)
        self.assertEqual(count, 3)
        found = devices(merged)
        nmos = found[("a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8", "0.15")]
        self.assertEqual((float(nmos["w"]), int(nmos["nf"])), (4.0, 2))
        # net a: drain of X0 (0.5) and source of X1 (0.5); net b: source of X0 (1) and drain of X1 (0.25)
        self.assertAlmostEqual(float(nmos["ad"]), 1.0)
        self.assertAlmostEqual(float(nmos["as"]), 1.25)
        self.assertAlmostEqual(float(nmos["pd"]), 6.0)
        self.assertAlmostEqual(float(nmos["ps"]), 8.0)

    def test_other_length_stays_apart(self):
        found = devices(merge_fingers.merge(self.text)[0])
        longer = found[("a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8", "0.25")]
        self.assertEqual((longer["w"], longer["nf"]), ("2", "1"))

    def test_dummy_on_one_net_halves_its_area(self):
        dummy = devices(merge_fingers.merge(self.text)[0])[("a", "vdd", "a", "vdd", "sky130_fd_pr__pfet_01v8", "0.5")]
        self.assertEqual((float(dummy["w"]), int(dummy["nf"])), (2.0, 2))
        self.assertAlmostEqual(float(dummy["ad"]) + float(dummy["as"]), 1.2)
        self.assertAlmostEqual(float(dummy["ad"]), float(dummy["as"]))

    def test_other_cards_kept(self):
        merged = merge_fingers.merge(self.text)[0]
        self.assertIn("X5 a b sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9", merged)
        self.assertIn("C0 a vss 1.5f", merged)
        self.assertTrue(merged.rstrip().endswith(".ends pair"))

    def test_garbled_input_fails(self):
        for bad in (self.text.replace("ad=0.5 ", ""), self.text.replace("w=2 l=0.15", "w=2x l=0.15", 1),
                    self.text.replace(".subckt pair a b g vdd vss", ""), ""):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge(bad)


class MergeCells(unittest.TestCase):
    def setUp(self):
        self.text = (ROOT / "tests/cases/cells_parallel_fingers.spice").read_text()

    def cells(self, text):
        found, cell = {}, None
        for line in text.splitlines():
            words = line.split()
            if line.startswith(".subckt"):
                cell = words[1]
            elif words and words[0].startswith("X"):
                fields = dict(word.split("=") for word in words[6:])
                found[(cell, words[0])] = (words[1:6], fields)
        return found

    def test_fingers_become_multipliers_per_cell(self):
        found = self.cells(merge_fingers.merge_cells(self.text))
        # inv3: three pmos fingers (one flipped) and two nmos fingers; buf2: the inner stage stays apart
        self.assertEqual(sorted(found), [("buf2", "X0"), ("buf2", "X1"), ("buf2", "X3"), ("buf2", "X4"),
                                         ("inv3", "X0"), ("inv3", "X3")])
        self.assertEqual((found[("inv3", "X0")][1]["m"], found[("inv3", "X0")][1]["mult"]), ("3", "3"))
        self.assertEqual(found[("inv3", "X3")][1]["m"], "2")
        self.assertEqual(found[("buf2", "X0")][1]["m"], "2")
        self.assertEqual((found[("buf2", "X1")][1]["m"], found[("buf2", "X1")][1]["w"]), ("1", "640000u"))
        self.assertEqual(found[("inv3", "X0")][0], ["Y", "A", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt"])

    def test_other_cards_kept(self):
        merged = merge_fingers.merge_cells(self.text)
        self.assertEqual(merged.count(".ends"), 2)
        self.assertTrue(merged.startswith("* two cells"))

    def test_garbled_input_fails(self):
        for bad in (self.text.replace("w=420000u ", "", 1), self.text.replace("l=150000u", "l=150000u m=2", 1),
                    self.text.replace(".ends\n.subckt buf2", ".subckt buf2"), self.text.replace(".subckt", "*"), ""):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge_cells(bad)


if __name__ == "__main__":
    unittest.main()
