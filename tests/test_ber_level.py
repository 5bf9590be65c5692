import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from harness import measure  # noqa: E402


class BerLevel(unittest.TestCase):
    def test_known_curve(self):
        # 1e-2 at -88 dBm and 1e-4 at -85 dBm cross 1e-3 halfway in log rate
        level = loop.ber_level([-88.0, -85.0, -82.0], [1000, 10, 0], [100_000] * 3)
        self.assertAlmostEqual(level, -86.5, delta=1e-9)

    def test_crossing_further_up(self):
        # 1e-2 at -85 dBm and 1e-5 at -82 dBm: a third of the way
        level = loop.ber_level([-88.0, -85.0, -82.0], [20_000, 1000, 1], [100_000] * 3)
        self.assertAlmostEqual(level, -84.0, delta=1e-9)

    def test_twice_the_errors_moves_the_level_up(self):
        level = loop.ber_level([-88.0, -85.0, -82.0], [2000, 20, 0], [100_000] * 3)
        self.assertGreater(level, -86.5 + 0.3)
        self.assertLess(level, -85.0)

    def test_levels_in_both_orders(self):
        levels, errors, bits = [-88.0, -85.0, -82.0], [1000, 10, 0], [100_000] * 3
        forward = loop.ber_level(levels, errors, bits)
        backward = loop.ber_level(levels[::-1], errors[::-1], bits[::-1])
        self.assertAlmostEqual(forward, backward, delta=1e-12)
        shuffled = loop.ber_level([-85.0, -82.0, -88.0], [10, 0, 1000], bits)
        self.assertAlmostEqual(forward, shuffled, delta=1e-12)

    def test_numpy_counts(self):
        level = loop.ber_level([-88.0, -85.0], np.array([1000, 10]), np.array([100_000, 100_000]))
        self.assertAlmostEqual(level, -86.5, delta=1e-9)

    def test_missing_input_fails(self):
        for levels, errors, bits in (([-88.0, -85.0, -82.0], [1000, 10], [100_000] * 3),
                                     ([-88.0, -85.0], [1000, 10], [100_000]),
                                     ([], [], []),
                                     ([-88.0], [1000], [100_000])):
            with self.assertRaises(measure.MeasurementError):
                loop.ber_level(levels, errors, bits)

    def test_garbled_input_fails(self):
        levels = [-88.0, -85.0, -82.0]
        for errors, bits in (([1000, 10, -1], [100_000] * 3),
                             ([1000, 200_000, 0], [100_000] * 3),
                             ([1000, 10, 0], [100_000, 0, 100_000]),
                             ([1000, 10.5, 0], [100_000] * 3),
                             (["1000", 10, 0], [100_000] * 3),
                             ([1000, None, 0], [100_000] * 3)):
            with self.assertRaises(measure.MeasurementError):
                loop.ber_level(levels, errors, bits)
        with self.assertRaises(measure.MeasurementError):
            loop.ber_level([-88.0, float("nan"), -82.0], [1000, 10, 0], [100_000] * 3)
        with self.assertRaises(measure.MeasurementError):
            loop.ber_level([-88.0, -88.0, -82.0], [1000, 10, 0], [100_000] * 3)

    def test_curve_that_never_crosses_fails(self):
        with self.assertRaises(measure.MeasurementError):
            loop.ber_level([-88.0, -85.0, -82.0], [10, 1, 0], [100_000] * 3)
        with self.assertRaises(measure.MeasurementError):
            loop.ber_level([-88.0, -85.0, -82.0], [5000, 3000, 2000], [100_000] * 3)


if __name__ == "__main__":
    unittest.main()
