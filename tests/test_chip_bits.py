import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import packet  # noqa: E402
from harness import measure  # noqa: E402

FIRST_S = 2.75e-6
BIT_S = 10e-6
READY_S = 9.5e-6
VDD = 1.8


def outputs(decisions, stop_s=80e-6, step_s=5e-9, high_s=250e-9):
    """bit and bit_valid as rx_decode drives them: bit held from each decision, bit_valid high for one clk
    period. decisions is a list of (time, value)."""
    time = np.arange(0, stop_s, step_s)
    bit = np.zeros_like(time)
    valid = np.zeros_like(time)
    for at, value in decisions:
        bit[time >= at] = VDD * value
        valid[(time >= at) & (time < at + high_s)] = VDD
    return time, bit, valid


def decision_time(index, delay_s=0.75e-6):
    return FIRST_S + index * BIT_S + READY_S + delay_s


class ChipBits(unittest.TestCase):
    def decide(self, decisions, **keywords):
        time, bit, valid = outputs(decisions, **keywords)
        return measure.chip_bits(time, bit, valid, VDD / 2, FIRST_S, BIT_S, READY_S)

    def test_bits_by_time(self):
        values = [1, 0, 0, 1, 1]
        found = self.decide([(decision_time(index), value) for index, value in enumerate(values)])
        self.assertEqual(found, dict(enumerate(values)))

    def test_missing_bit_leaves_a_gap(self):
        found = self.decide([(decision_time(0), 1), (decision_time(2), 0), (decision_time(3), 1)])
        self.assertEqual(found, {0: 1, 2: 0, 3: 1})
        self.assertEqual(measure.payload_errors([1, 0, 0, 1], found, 2), 0)
        self.assertEqual(measure.payload_errors([1, 0, 1, 1], found, 2), 1)
        self.assertEqual(measure.payload_errors([1, 0, 0, 1], found, 1), 1)

    def test_late_decision_goes_to_next_bit(self):
        # a decision a whole bit later than its own belongs to the next bit, so a slip shows as an error
        found = self.decide([(decision_time(0), 1), (decision_time(1, delay_s=BIT_S + 0.75e-6), 0)])
        self.assertEqual(found, {0: 1, 2: 0})

    def test_two_decisions_for_one_bit_raise(self):
        with self.assertRaises(measure.MeasurementError):
            self.decide([(decision_time(0), 1), (decision_time(0, delay_s=3e-6), 0)])

    def test_decision_before_any_bit_raises(self):
        with self.assertRaises(measure.MeasurementError):
            self.decide([(FIRST_S + 1e-6, 1)])

    def test_garbled_input_raises(self):
        time, bit, valid = outputs([(decision_time(0), 1)])
        valid[10] = np.nan
        with self.assertRaises(measure.MeasurementError):
            measure.chip_bits(time, bit, valid, VDD / 2, FIRST_S, BIT_S, READY_S)
        with self.assertRaises(measure.MeasurementError):
            measure.chip_bits(time, bit[:-1], valid, VDD / 2, FIRST_S, BIT_S, READY_S)

    def test_payload_start_out_of_range(self):
        with self.assertRaises(measure.MeasurementError):
            measure.payload_errors([1, 0], {}, 3)


class Codings(unittest.TestCase):
    def test_manchester_flags(self):
        self.assertEqual(measure.carrier_flags([1, 0], "manchester"), [1] * 5 + [0] * 10 + [1] * 5)

    def test_twenty_eighty_flags(self):
        self.assertEqual(measure.carrier_flags([1, 0], "20/80"), [1] * 8 + [0] * 10 + [1] * 2)

    def test_unknown_coding(self):
        with self.assertRaises(measure.MeasurementError):
            measure.carrier_flags([1], "nokit")

    def test_twenty_eighty_decision(self):
        flags = measure.carrier_flags([1, 0, 0, 1], "20/80")
        self.assertEqual(measure.twenty_eighty_bits(flags), [1, 0, 0, 1])
        # three of windows 1 to 6 make a 1, two do not
        self.assertEqual(measure.twenty_eighty_bits([0, 1, 0, 1, 0, 1, 0, 0, 0, 0]), [1])
        self.assertEqual(measure.twenty_eighty_bits([1, 1, 0, 1, 0, 0, 0, 1, 1, 1]), [0])
        with self.assertRaises(measure.MeasurementError):
            measure.twenty_eighty_bits([1] * 15)


if __name__ == "__main__":
    unittest.main()


class PacketLines(unittest.TestCase):
    def test_preamble_apart_and_payload_on_its_own(self):
        lines = packet.bit_lines([1, 0, 1, 1], 2, [1, 0, 1, None], [None, 0, 1, 0])
        self.assertEqual(lines, ["sent             10|11  (preamble|payload)",
                                 "pulses           10|1?  (the decision rule on the data pulses)",
                                 "on chip          ?0|10  (rx_decode; ? for no bit)",
                                 "payload sent     11",
                                 "payload on chip  10"])

    def test_preamble_of_another_length(self):
        lines = packet.bit_lines([1, 1, 0], 1, [1, 1, 0], [None, 1, 0])
        self.assertEqual(lines[0], "sent             1|10  (preamble|payload)")
        self.assertEqual(lines[4], "payload on chip  10")

    def test_garbled_bits_raise(self):
        for sent, preamble, pulses, on_chip in (([1, 0, 0, 1], 2, [1, 0, 0, 1], [None, 0, 0]),
                                                ([1, 0, 0, 1], 2, [1, 0, 2, 1], [None, 0, 0, 1]),
                                                ([1, 0, 0, 1], 2, [1, 0, 0, 1], [None, 0, "1", 1]),
                                                ([1, None, 0, 1], 2, [1, 0, 0, 1], [None, 0, 0, 1]),
                                                ([1, 0, 0, 1], 5, [1, 0, 0, 1], [None, 0, 0, 1])):
            with self.subTest(sent=sent, preamble=preamble, pulses=pulses, on_chip=on_chip):
                with self.assertRaises(measure.MeasurementError):
                    packet.bit_lines(sent, preamble, pulses, on_chip)

