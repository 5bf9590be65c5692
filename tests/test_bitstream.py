import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import bitstream  # noqa: E402
from harness.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DELAY = 2


def ideal_decisions(stream):
    """Bits decided from noise-free flags by the windows that lie inside each half of the bit whatever its
    phase and rate, as a decoder locked to the bit would, one decision DELAY windows after the bit."""
    flags, decided = stream.flags, []
    for end in stream.ends:
        if stream.coding == "manchester":
            decided.append(int(flags[end - 8:end - 5].sum() > flags[end - 3:end + 1].sum()))
        else:
            decided.append(int(flags[end - 7:end - 1].sum() >= 3))
    return stream.ends + DELAY, np.array(decided)


class Draw(unittest.TestCase):
    def test_noise_free_stream_decodes_without_error(self):
        for coding in bitstream.CODINGS:
            stream = bitstream.draw_stream(coding, 1.0, 0.0, 1000, seed=5)
            self.assertEqual(len(stream.bits), 1024)
            self.assertTrue(np.array_equal(stream.flags, stream.carrier))
            count = bitstream.align(stream, *ideal_decisions(stream), DELAY)
            self.assertEqual((count.errors, count.bits, count.lost_packets, count.outside), (0, 1024, 0, 0))
            self.assertEqual(count.delay, DELAY)

    def test_halves_of_each_bit(self):
        stream = bitstream.draw_stream("manchester", 1.0, 0.0, 640, seed=6)
        for bit, end in zip(stream.bits, stream.ends):
            self.assertTrue(np.all(stream.carrier[end - 8:end - 5] == bool(bit)))
            self.assertTrue(np.all(stream.carrier[end - 3:end + 1] == (not bit)))
        stream = bitstream.draw_stream("20/80", 1.0, 0.0, 640, seed=6)
        for bit, end in zip(stream.bits, stream.ends):
            self.assertTrue(np.all(stream.carrier[end - 7:end - 2] == bool(bit)))
            self.assertEqual(stream.carrier[end], not bit)

    def test_rates_alternate(self):
        # the first packet's transmitter is slow, its bits longer than ten windows
        stream = bitstream.draw_stream("manchester", 1.0, 0.0, 256, seed=7)
        for packet, period in ((0, 10 / 0.99), (1, 10 / 1.01), (2, 10 / 0.99)):
            ends = stream.ends[stream.packets == packet]
            self.assertAlmostEqual((ends[-1] - ends[0]) / (len(ends) - 1), period, delta=0.02)

    def test_pulse_probabilities(self):
        stream = bitstream.draw_stream("manchester", 0.6, 0.05, 3000, seed=8)
        self.assertAlmostEqual(stream.flags[stream.carrier].mean(), 0.6, delta=0.01)
        self.assertAlmostEqual(stream.flags[~stream.carrier].mean(), 0.05, delta=0.005)

    def test_idle_between_packets(self):
        stream = bitstream.draw_stream("manchester", 1.0, 0.0, 640, seed=9)
        on = np.nonzero(stream.carrier)[0]
        gaps = np.diff(on)
        # nine gaps between ten packets, each longer than the three bits after which a lock without edges
        # is dropped
        long = gaps[gaps > 20]
        self.assertEqual(len(long), 9)
        self.assertGreaterEqual(long.min(), 50)
        self.assertLessEqual(long.max(), 160)
        self.assertGreaterEqual(len(stream.flags) - 1 - on[-1], bitstream.TAIL_WINDOWS)

    def test_seeds(self):
        first = bitstream.draw_stream("manchester", 0.7, 0.01, 200, seed=3)
        again = bitstream.draw_stream("manchester", 0.7, 0.01, 200, seed=3)
        other = bitstream.draw_stream("manchester", 0.7, 0.01, 200, seed=4)
        self.assertTrue(np.array_equal(first.flags, again.flags))
        self.assertFalse(len(first.flags) == len(other.flags) and np.array_equal(first.flags, other.flags))

    def test_bad_arguments_fail(self):
        for coding, carrier, noise, bits in (("nrz", 1.0, 0.0, 100), ("manchester", 1.5, 0.0, 100),
                                             ("manchester", 1.0, float("nan"), 100), ("manchester", 1.0, 0.0, 0)):
            with self.assertRaises(MeasurementError):
                bitstream.draw_stream(coding, carrier, noise, bits, seed=1)


class Align(unittest.TestCase):
    def setUp(self):
        self.stream = bitstream.draw_stream("manchester", 1.0, 0.0, 256, seed=11)
        self.windows, self.decided = ideal_decisions(self.stream)

    def test_flipped_slipped_and_missing(self):
        windows, decided = self.windows.copy(), self.decided.copy()
        decided[10] ^= 1
        # bit 40 decided a whole bit late, in bit 41's slot
        windows[40] = windows[41]
        keep = np.arange(len(windows)) != 100
        order = np.argsort(windows[keep], kind="stable")
        count = bitstream.align(self.stream, windows[keep][order], decided[keep][order], DELAY)
        self.assertEqual((count.wrong, count.missing, count.repeated), (1, 2, 1))
        self.assertEqual(count.errors, 4)
        self.assertAlmostEqual(count.rate, 4 / 256, delta=1e-12)

    def test_decision_less_than_half_a_bit_off_is_kept(self):
        windows = self.windows.copy()
        # inside a packet and at both of its ends
        windows[[0, 20]] -= 4
        windows[[30, 63]] += 4
        self.assertEqual(bitstream.align(self.stream, windows, self.decided, DELAY).errors, 0)

    def test_wrong_delay_shows(self):
        # the decisions read a whole bit late against their own bits are half wrong and a packet's
        # first bit is missing
        count = bitstream.align(self.stream, self.windows, self.decided, DELAY - 10)
        self.assertGreater(count.wrong, 80)
        self.assertEqual(count.missing, 4)

    def test_lost_packet(self):
        keep = self.stream.packets[np.arange(len(self.windows))] != 2
        count = bitstream.align(self.stream, self.windows[keep], self.decided[keep], DELAY)
        self.assertEqual((count.lost_packets, count.missing, count.errors), (1, 64, 64))

    def test_decisions_outside_the_payload(self):
        # two in the first idle gap, one for each preamble bit, and two bits of idle that a decoder still
        # locked decides after each packet
        first = self.stream.ends[::bitstream.PAYLOAD_BITS]
        last = self.stream.ends[bitstream.PAYLOAD_BITS - 1::bitstream.PAYLOAD_BITS]
        extra = np.concatenate([[0, 3], (first[:, None] - 10 * np.arange(1, 5)[None, :]).ravel() + DELAY,
                                (last[:, None] + 10 * np.arange(1, 3)[None, :]).ravel() + DELAY])
        windows = np.concatenate([extra, self.windows])
        decided = np.concatenate([np.ones(len(extra), dtype=int), self.decided])
        order = np.argsort(windows, kind="stable")
        count = bitstream.align(self.stream, windows[order], decided[order], DELAY)
        self.assertEqual((count.errors, count.outside), (0, 2 + 6 * len(first)))


class Files(unittest.TestCase):
    def test_flags_written_as_characters(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "flags.txt"
            bitstream.write_flags(path, np.array([False, True, True, False]))
            self.assertEqual(path.read_text(), "0110\n")

    def test_decisions_read(self):
        windows, decided = bitstream.read_decoded(CASES / "stream_bits_four.txt", 40)
        self.assertEqual(windows.tolist(), [9, 19, 19, 29])
        self.assertEqual(decided.tolist(), [1, 0, 1, 1])

    def test_bad_output_fails(self):
        for name, windows in (("stream_bits_garbled.txt", 40), ("stream_bits_cut.txt", 40),
                              ("stream_bits_harness_error.txt", 40), ("stream_bits_four.txt", 41),
                              ("stream_bits_four.txt", 25), ("no_such_file.txt", 40)):
            with self.assertRaises(MeasurementError, msg=name):
                bitstream.read_decoded(CASES / name, windows)

    def test_windows_out_of_order_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "bits.txt"
            path.write_text("19 1\n9 0\nwindows 40\n")
            with self.assertRaises(MeasurementError):
                bitstream.read_decoded(path, 40)


class Crossing(unittest.TestCase):
    def test_exponential_curve(self):
        levels = np.array([-83.0, -82.0, -81.0, -80.0])
        rates = 10 ** (-1.5 * (levels + 82) - 1.7)
        expected = -82 + 1.3 / 1.5
        self.assertAlmostEqual(bitstream.crossing_level(levels, rates, [1e5] * 4), expected, delta=1e-9)
        self.assertAlmostEqual(bitstream.crossing_level(levels[::-1], rates[::-1], [1e5] * 4), expected, delta=1e-9)
        self.assertAlmostEqual(bitstream.crossing_level(levels, rates, [1e5] * 4, target=1e-2), -82 + 0.3 / 1.5, delta=1e-9)

    def test_zero_errors_taken_as_one(self):
        level = bitstream.crossing_level([-81, -80], [1e-2, 0.0], [1e5, 1e5])
        self.assertAlmostEqual(level, -81 + 1 / 3, delta=1e-9)
        with self.assertRaises(MeasurementError):
            bitstream.crossing_level([-81, -80], [1e-2, 0.0], [500, 500])

    def test_last_crossing(self):
        level = bitstream.crossing_level([0, 1, 2, 3], [2e-3, 5e-4, 2e-3, 1e-4], [1e5] * 4)
        share = (math.log10(2e-3) + 3) / (math.log10(2e-3) + 4)
        self.assertAlmostEqual(level, 2 + share, delta=1e-9)

    def test_never_crossing_fails(self):
        for rates in ([1e-2, 5e-3, 2e-3], [5e-4, 1e-4, 0.0], [1e-4, 1e-3, 1e-2]):
            with self.assertRaises(MeasurementError, msg=str(rates)):
                bitstream.crossing_level([-82, -81, -80], rates, [1e5] * 3)

    def test_garbled_curve_fails(self):
        for levels, rates, bits in (([-82, -81], [1e-2, float("nan")], [1e5, 1e5]), ([-82, -81], [1e-2, -1e-4], [1e5, 1e5]),
                                    ([-82, -81], [1.5, 1e-4], [1e5, 1e5]), ([-82, -82], [1e-2, 1e-4], [1e5, 1e5]),
                                    ([-82, -81, -80], [1e-2, 1e-4], [1e5, 1e5]), ([-82], [1e-2], [1e5]),
                                    ([-82, -81], [1e-2, 1e-4], [1e5, 0])):
            with self.assertRaises(MeasurementError, msg=f"{levels} {rates} {bits}"):
                bitstream.crossing_level(levels, rates, bits)


if __name__ == "__main__":
    unittest.main()
