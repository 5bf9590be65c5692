import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT))
from harness import logic_sim  # noqa: E402
import rx_logic_reports as reports  # noqa: E402

CASES = ROOT / "tests" / "cases"
TIMING = (CASES / "timing_slow.rpt").read_text()


class Edited(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path


class WorstSlacks(Edited):
    def test_known_report(self):
        self.assertEqual(reports.worst_slacks(CASES / "timing_slow.rpt"), (3.4764, 0.584))

    def test_order_of_the_lines_does_not_swap_setup_and_hold(self):
        swapped = TIMING.replace("worst slack max 3.4764\nworst slack min 0.5840",
                                 "worst slack min 0.5840\nworst slack max 3.4764")
        self.assertNotEqual(swapped, TIMING)
        self.assertEqual(reports.worst_slacks(self.write("swapped.rpt", swapped)), (3.4764, 0.584))

    def test_negative_slack_is_read_with_its_sign(self):
        late = TIMING.replace("worst slack max 3.4764", "worst slack max -0.0213")
        self.assertEqual(reports.worst_slacks(self.write("late.rpt", late)), (-0.0213, 0.584))

    def test_missing_or_garbled_report_fails(self):
        broken = {
            "missing_line": TIMING.replace("worst slack min 0.5840\n", ""),
            "twice": TIMING + "worst slack max 1.0\n",
            "infinite": TIMING.replace("worst slack max 3.4764", "worst slack max INF"),
            "word": TIMING.replace("worst slack min 0.5840", "worst slack min n/a"),
            "unclocked": TIMING.replace("register awake$_DFF_PN0_/CLK clocks 1", "register awake$_DFF_PN0_/CLK clocks 0"),
            "short_list": TIMING.replace("registers = 8", "registers = 9"),
            "no_list": "\n".join(line for line in TIMING.splitlines() if not line.startswith("register")),
            "empty": "",
        }
        for name, text in broken.items():
            with self.subTest(name), self.assertRaises(reports.ReportError):
                reports.worst_slacks(self.write(f"{name}.rpt", text))
        with self.assertRaises(reports.ReportError):
            reports.worst_slacks(CASES / "nokit.rpt")


class RouteViolations(Edited):
    def test_clean_route(self):
        self.assertEqual(reports.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.json"), 0)

    def test_two_violations(self):
        self.assertEqual(reports.route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.json"), 2)

    def test_report_and_metrics_must_agree(self):
        with self.assertRaises(reports.ReportError):
            reports.route_violations(CASES / "route_drc_two.rpt", CASES / "route_clean.json")
        with self.assertRaises(reports.ReportError):
            reports.route_violations(CASES / "route_drc_clean.rpt", CASES / "route_two.json")

    def test_missing_or_garbled_input_fails(self):
        two = (CASES / "route_drc_two.rpt").read_text()
        metrics = (CASES / "route_two.json").read_text()
        cases = [
            (CASES / "nokit.rpt", CASES / "route_clean.json"),
            (CASES / "route_drc_clean.rpt", CASES / "nokit.json"),
            (self.write("cut.rpt", "\n".join(two.splitlines()[:-1])), CASES / "route_two.json"),
            (self.write("other.rpt", "no violations\n"), CASES / "route_clean.json"),
            (CASES / "route_drc_two.rpt", self.write("cut.json", metrics[:40])),
            (CASES / "route_drc_clean.rpt", self.write("no_key.json", "{}")),
            (CASES / "route_drc_two.rpt", self.write("text.json", metrics.replace('errors": 2', 'errors": "2"'))),
        ]
        for drc_report, route_metrics in cases:
            with self.subTest(drc=drc_report.name, metrics=route_metrics.name), self.assertRaises(reports.ReportError):
                reports.route_violations(drc_report, route_metrics)


class BenchLog(unittest.TestCase):
    LOG = (CASES / "logic_bench_two.log").read_text()

    def test_known_log(self):
        total, lines = logic_sim.count(self.LOG, "failures", "FAIL ")
        self.assertEqual(total, 2)
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[1].startswith("FAIL 8380.000 ns"))

    def test_clean_log(self):
        self.assertEqual(logic_sim.count("unknown_outputs = 0\n", "unknown_outputs", "UNKNOWN "), (0, []))

    def test_missing_or_garbled_log_fails(self):
        broken = [
            "",
            self.LOG.replace("failures = 2", "failures = 1"),
            self.LOG.replace("failures = 2", "failures = 3"),
            self.LOG.replace("failures = 2\n", ""),
            self.LOG.replace("failures = 2", "failures = two"),
            self.LOG + "failures = 2\n",
            "\n".join(line for line in self.LOG.splitlines() if not line.startswith("FAIL 8380")),
        ]
        for text in broken:
            with self.subTest(text=text[-60:]), self.assertRaises(logic_sim.LogError):
                logic_sim.count(text, "failures", "FAIL ")


class Counts(unittest.TestCase):
    def test_known_counts(self):
        text = "cases = 62\nFAIL x\nbits = 1606\nwindows = 9\n"
        self.assertEqual(logic_sim.counts(text, ("cases", "bits")), {"cases": 62, "bits": 1606})
        self.assertEqual(logic_sim.counts(text, ("bits", "cases")), {"bits": 1606, "cases": 62})

    def test_missing_doubled_or_garbled_count_fails(self):
        for text in ["", "cases = 62\n", "cases = 62\nbits = 3\nbits = 3\n", "cases = 62\nbits = many\n",
                     "cases = 62\nbits = -3\n"]:
            with self.subTest(text=text), self.assertRaises(logic_sim.LogError):
                logic_sim.counts(text, ("cases", "bits"))


if __name__ == "__main__":
    unittest.main()
