import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import junctions  # noqa: E402

SPICE = sorted((ROOT / "spice").glob("*.spice"))
OWN = {re.match(r"\.subckt\s+(\S+)", line, re.I)[1].lower()
       for path in SPICE for line in path.read_text().split("\n") if line.lower().startswith(".subckt")}


def device_lines():
    for path in SPICE:
        for number, line in enumerate(path.read_text().split("\n"), 1):
            if re.match(r"x\S+\s.*\ssky130_fd_pr__\w+", line, re.I):
                yield path.name, number, line


class Netlists(unittest.TestCase):
    def test_every_kit_device_gives_its_reason(self):
        missing = [f"{name}:{number}" for name, number, line in device_lines() if ";" not in line or not line.split(";", 1)[1].strip()]
        self.assertEqual(missing, [])

    def test_every_transistor_has_junctions(self):
        missing = [f"{name}:{number}" for name, number, line in device_lines()
                   if re.search(r"__[np]fet", line) and not all(re.search(rf"\s{key}=\S", line) for key in ("ad", "as", "pd", "ps"))]
        self.assertEqual(missing, [])

    def test_no_multiplier_on_own_subcircuits(self):
        found = []
        for path in SPICE:
            for number, line in enumerate(path.read_text().split("\n"), 1):
                words = re.sub(r"\s;.*", "", line).split()
                if words and words[0][0].lower() == "x":
                    model = [word for word in words[1:] if "=" not in word][-1].lower()
                    if model in OWN and any(word.lower().startswith("m=") for word in words):
                        found.append(f"{path.name}:{number}")
        self.assertEqual(found, [])


class Junctions(unittest.TestCase):
    def test_one_finger(self):
        self.assertEqual({key: round(value, 4) for key, value in junctions.junctions(2.0, 1).items()},
                         {"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})

    def test_even_fingers_put_sources_at_both_ends(self):
        found = junctions.junctions(10.0, 2)
        self.assertAlmostEqual(found["ad"], 5 * 0.29)
        self.assertAlmostEqual(found["as"], 2 * 5 * 0.29)
        self.assertAlmostEqual(found["ps"], 2 * found["pd"])

    def test_rewrite_keeps_the_comment(self):
        line = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ; a reason"
        self.assertEqual(junctions.rewrite(line),
                         "xm1 d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; a reason")
        self.assertFalse(junctions.differs(junctions.rewrite(line)))
        self.assertTrue(junctions.differs(line))


if __name__ == "__main__":
    unittest.main()
