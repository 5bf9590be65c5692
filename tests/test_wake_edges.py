import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, wake_edges  # noqa: E402


def pulses(time, spans, high=1.8):
    return np.where(np.any([(time >= begin) & (time < end) for begin, end in spans], axis=0), high, 0.0)


TIME = np.linspace(0, 3e-6, 30001)


class WakeEdges(unittest.TestCase):
    def test_quiet_wake_up(self):
        self.assertEqual(wake_edges.wake_edges(TIME, np.zeros_like(TIME), 0.9, 0.1e-6, 2.75e-6), 0)

    def test_two_short_pulses_give_four_edges(self):
        data = pulses(TIME, [(0.54e-6, 0.548e-6), (0.55e-6, 0.558e-6)])
        self.assertEqual(wake_edges.wake_edges(TIME, data, 0.9, 0.1e-6, 2.75e-6), 4)
        one = pulses(TIME, [(0.54e-6, 0.548e-6)])
        self.assertEqual(wake_edges.wake_edges(TIME, one, 0.9, 0.1e-6, 2.75e-6), 2)

    def test_pulses_outside_the_span_do_not_count(self):
        data = pulses(TIME, [(0.05e-6, 0.08e-6), (2.8e-6, 2.9e-6)])
        self.assertEqual(wake_edges.wake_edges(TIME, data, 0.9, 0.1e-6, 2.75e-6), 0)

    def test_a_lone_falling_edge_counts(self):
        data = pulses(TIME, [(0.0, 0.6e-6)])
        self.assertEqual(wake_edges.edges_between(TIME, data, 0.9, 0.1e-6, 2.75e-6), (1, True))
        self.assertEqual(wake_edges.wake_edges(TIME, data, 0.9, 0.1e-6, 2.75e-6), 2)

    def test_a_lone_rising_edge_counts(self):
        data = pulses(TIME, [(2.0e-6, 3.1e-6)])
        self.assertEqual(wake_edges.wake_edges(TIME, data, 0.9, 0.1e-6, 2.75e-6), 1)

    def test_short_or_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            wake_edges.wake_edges(TIME[:1000], np.zeros(1000), 0.9, 0.1e-6, 2.75e-6)
        with self.assertRaises(measure.MeasurementError):
            wake_edges.wake_edges(TIME, np.zeros(100), 0.9, 0.1e-6, 2.75e-6)
        garbled = np.zeros_like(TIME)
        garbled[500] = np.nan
        with self.assertRaises(measure.MeasurementError):
            wake_edges.wake_edges(TIME, garbled, 0.9, 0.1e-6, 2.75e-6)
        with self.assertRaises(measure.MeasurementError):
            wake_edges.wake_edges(TIME, np.zeros_like(TIME), 0.9, 2.75e-6, 0.1e-6)


if __name__ == "__main__":
    unittest.main()
