import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import loop_sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Tables(unittest.TestCase):
    def test_rows_in_column_order(self):
        plant = loop_sim.Plant(*(tuple(column + code / 1000 for code in range(256)) for column in (0.1, 0.2, 0.3, 0.4)))
        rows = plant.rows()
        self.assertEqual(len(rows), 256)
        np.testing.assert_allclose(rows[5], (0.105, 0.205, 0.305, 0.405), rtol=1e-12)

    def test_short_table_fails(self):
        plant = loop_sim.Plant((0.0,) * 255, *(((0.0,) * 256,) * 3))
        with self.assertRaisesRegex(ValueError, "255 rows"):
            plant.rows()

    def test_probability_outside_range_fails(self):
        for value in (1.5, -0.01, float("nan")):
            column = (0.0,) * 100 + (value,) + (0.0,) * 155
            with self.assertRaises(ValueError):
                loop_sim.Plant((0.0,) * 256, (0.0,) * 256, column, (0.0,) * 256).rows()


class Timeline(unittest.TestCase):
    def test_packets_carry_half_their_windows_in_manchester(self):
        line = loop_sim.timeline(loop_sim.Traffic(gap_windows=(50, 50), rate_offset=0.0), 2000, 3)
        # 68 bits of 10 windows after a gap of 50, then the next packet, while it ends 60 windows early
        self.assertEqual(len(np.unique(line.packets)), 2)
        self.assertEqual(line.inside.sum(), 2 * 680)
        self.assertEqual(line.carrier.sum(), 2 * 340)
        self.assertFalse((line.carrier & ~line.inside).any())
        self.assertTrue(np.all(np.diff(line.ends) > 0))

    def test_twenty_eighty_carries_more_windows_on_ones(self):
        line = loop_sim.timeline(loop_sim.Traffic(coding=1, gap_windows=(50, 50), rate_offset=0.0), 1000, 3)
        first = line.inside.argmax()
        # preamble 1111: carrier in windows 0 to 7 of each bit
        self.assertEqual(line.carrier[first:first + 40].sum(), 32)

    def test_no_traffic_is_all_idle(self):
        line = loop_sim.timeline(None, 100, 1)
        self.assertFalse(line.carrier.any() or line.inside.any())

    def test_bad_traffic_fails(self):
        with self.assertRaises(ValueError):
            loop_sim.timeline(loop_sim.Traffic(coding=2), 1000, 1)
        with self.assertRaises(ValueError):
            loop_sim.timeline(loop_sim.Traffic(gap_windows=(10, 5)), 1000, 1)


class Output(unittest.TestCase):
    def test_known_output(self):
        text = (CASES / "loop_output_two.txt").read_text()
        start, final, updates, decisions, pulses, counted, clipped = loop_sim.parse(text, 200)
        self.assertEqual((start, final), (128, 127))
        self.assertEqual(updates, [(120, 129), (150, 127)])
        self.assertEqual(decisions, [(31, 1), (41, 0)])
        self.assertEqual(int(pulses.sum()), 3)
        self.assertTrue(pulses[7] and pulses[199])
        self.assertEqual((counted, clipped), ((40, 2), 5))

    def test_garbled_output_fails(self):
        text = (CASES / "loop_output_two.txt").read_text()
        for broken in (text.replace("bit 41 0", "bit 41 x"), text.replace("windows 200", "windows 199"),
                       text.replace("final 127", "final 129"), text.replace("counted 40 2\n", ""),
                       text.replace("pulses 0000", "pulses 000", 1), text + "extra\n", ""):
            with self.assertRaises(loop_sim.HarnessError):
                loop_sim.parse(broken, 200)


class Harness(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.binary = loop_sim.build(Path(cls.folder.name) / "build")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_plant(self, name, plant, **options):
        return loop_sim.run(self.binary, Path(self.folder.name) / name, plant, **options)

    def test_quiet_plant_raises_a_step_every_32_windows_to_the_top(self):
        run = self.run_plant("quiet", loop_sim.Plant.constant(0.0), gain=32, windows=6000, seed=1)
        # idle windows wait 16 windows, so the first coarse block of 32 ends after window 47
        self.assertEqual(run.updates, [(48 + 32 * step, 129 + step) for step in range(127)])
        self.assertEqual((run.start_code, run.final_code), (128, 255))
        self.assertEqual(run.clipped_windows, 6000 - (48 + 32 * 127))
        self.assertEqual(run.counted_pulses, 0)

    def test_pulsing_plant_attacks_one_step_every_16_windows_to_the_bottom(self):
        run = self.run_plant("pulsing", loop_sim.Plant.constant(1.0), gain=32, windows=2200, seed=1)
        # activity starts on window 3, and the 48 windows after it are not judged
        self.assertEqual(run.updates, [(68 + 16 * step, 127 - step) for step in range(128)])
        self.assertEqual(run.final_code, 0)
        self.assertEqual(run.clipped_windows, 2200 - (68 + 16 * 128))

    def test_band_holds_the_code(self):
        # The approach walks a few steps, since a block of 32 at 2% is empty about half the time. Once
        # tracking, 2% gives 5 of 256 on average; more than 8 comes in about one block in 14 and none in one in 190.
        run = self.run_plant("band", loop_sim.Plant.constant(0.02), gain=20, windows=8000, seed=3)
        self.assertEqual(run.start_code, 80)
        self.assertTrue(all(abs(code - 80) <= 4 for _, code in run.updates), run.updates)
        held = ([run.start_code] + [code for window, code in run.updates if window <= 1500])[-1]
        self.assertTrue(all(abs(code - held) <= 1 for window, code in run.updates if window > 1500), run.updates)
        self.assertEqual(run.clipped_windows, 0)
        self.assertAlmostEqual(run.idle_pulses / run.idle_windows, 0.02, delta=0.008)

    def test_calibrated_mode_holds_the_pins_code(self):
        run = self.run_plant("calibrated", loop_sim.Plant.constant(1.0), gain=45, windows=600, seed=1, track_en=0)
        self.assertEqual((run.start_code, run.final_code, run.updates), (180, 180, []))
        self.assertEqual((run.counted_windows, run.clipped_windows), (0, 0))

    def test_packets_are_decoded_and_their_carrier_is_not_counted(self):
        plant = loop_sim.Plant.constant(0.0, 1.0)
        for coding in (0, 1):
            run = self.run_plant(f"packets{coding}", plant, gain=32, windows=6000, seed=2,
                                 traffic=loop_sim.Traffic(coding=coding))
            self.assertGreater(run.packets, 5)
            self.assertEqual((run.acquired_packets, run.bit_errors, run.counted_pulses), (run.packets, 0, 0))
            self.assertGreater(run.counted_windows, run.idle_windows)

    def test_garbled_plant_file_fails_in_the_harness(self):
        folder = Path(self.folder.name) / "garbled"
        folder.mkdir()
        (folder / "plant.txt").write_text("0.1 0.2 0.3\n" * 256)
        (folder / "carrier.txt").write_text("0" * 10 + "\n")
        with self.assertRaises(subprocess.CalledProcessError):
            subprocess.run([str(self.binary), f"+plant={folder / 'plant.txt'}", f"+carrier={folder / 'carrier.txt'}",
                            f"+out={folder / 'out.txt'}", "+windows=10", "+gain=1", "+track_en=1", "+coding=0",
                            "+seed=1"], cwd=folder, check=True, capture_output=True)

    def test_missing_binary_fails(self):
        with self.assertRaises(FileNotFoundError):
            loop_sim.run(Path(self.folder.name) / "nothing", Path(self.folder.name) / "none",
                         loop_sim.Plant.constant(0.0), gain=1, windows=10, seed=1)


if __name__ == "__main__":
    unittest.main()
