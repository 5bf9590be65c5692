import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from harness import measure  # noqa: E402
from model import plant, regen  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def tank(slope=-2e-6, offset=20e-6):
    # conductance falls 2 uS a gain code and crosses zero at code 10
    codes = np.arange(plant.GAIN_CODES)
    return plant.Tank(tuple(offset + slope * codes), tuple(2.4e-12 + 1e-15 * codes), tuple(433e6 - 1e4 * codes))


LIMITING = ((1e-3, 1e-3), (0.1, 0.1), (1.0, 0.22))


def small_signal_rate(code, shape=None):
    conductance, capacitance, _ = (shape or tank()).at(code)
    return -conductance / (2 * capacitance)


def model(shape=None):
    # after an empty window the .ac rate, after a pulsed one 10% slower, at code 104
    rate = small_signal_rate(104)
    return plant.Plant(shape or tank(), (104,), (plant.Growth(rate, 4e-9, LIMITING),),
                       (plant.Growth(0.9 * rate, 4e-9, LIMITING),), 4.9e-3, 2.3e-9, 0.1, 20e-9, 1.9)


class TankPerCode(unittest.TestCase):
    def test_fine_codes_linear_in_tail_current(self):
        shape = tank()
        self.assertAlmostEqual(shape.at(40)[0], 20e-6 - 2e-6 * 10, delta=1e-15)
        self.assertAlmostEqual(shape.at(41)[0], 20e-6 - 2e-6 * 10.25, delta=1e-15)
        self.assertAlmostEqual(shape.at(43)[0], 20e-6 - 2e-6 * 10.75, delta=1e-15)
        self.assertAlmostEqual(shape.at(42)[2], 433e6 - 1e4 * 10.5, delta=1e-3)

    def test_top_codes_continue_the_last_step(self):
        self.assertAlmostEqual(tank().at(255)[0], 20e-6 - 2e-6 * 63.75, delta=1e-15)

    def test_log_gain_at_a_code(self):
        shape = tank()
        conductance = 20e-6 - 2e-6 * 30.5
        capacitance = 2.4e-12 + 1e-15 * 30.5
        self.assertAlmostEqual(shape.log_gain(122, 250e-9), -conductance * 250e-9 / (2 * capacitance), delta=1e-12)
        # a code higher regenerates more, a fine step a quarter of a coarse one
        coarse = shape.log_gain(124, 250e-9) - shape.log_gain(120, 250e-9)
        fine = shape.log_gain(121, 250e-9) - shape.log_gain(120, 250e-9)
        self.assertGreater(coarse, 0)
        self.assertAlmostEqual(fine / coarse, 0.25, delta=0.01)

    def test_bad_codes_and_sweeps_fail(self):
        shape = tank()
        for code in (-1, 256, 3.0, None):
            with self.assertRaises(plant.PlantError):
                shape.at(code)
        with self.assertRaises(plant.PlantError):
            plant.Tank((1e-6,) * 63, (2e-12,) * 63, (433e6,) * 63)
        with self.assertRaises(plant.PlantError):
            plant.Tank((math.nan,) * 64, (2e-12,) * 64, (433e6,) * 64)
        with self.assertRaises(plant.PlantError):
            plant.Tank.from_resonances({code: None for code in range(63)})


class Conditioning(unittest.TestCase):
    def test_offset_reproduces_the_fitted_growth(self):
        found = model()
        rate = small_signal_rate(104)
        self.assertAlmostEqual(found.growth_rate(104, "empty"), rate, delta=1)
        self.assertAlmostEqual(found.growth_rate(104, "pulsed"), 0.9 * rate, delta=1)
        self.assertAlmostEqual(found.conductance_offset("empty", 104), 0, delta=1e-12)
        offset = found.conductance_offset("pulsed", 104)
        self.assertGreater(offset, 0)
        # one run: the same offset at every code
        for code in (60, 120, 255):
            self.assertEqual(found.conductance_offset("pulsed", code), offset)
        other = -(tank().at(120)[0] + offset) / (2 * tank().at(120)[1])
        self.assertAlmostEqual(found.growth_rate(120, "pulsed"), other, delta=1)

    def test_two_runs_interpolate_the_offset(self):
        # runs at 104 and 128: the first at the .ac rate, the second 5% slower
        slow = plant.Growth(0.95 * small_signal_rate(128), 5e-9, LIMITING)
        base = plant.Growth(small_signal_rate(104), 4e-9, LIMITING)
        found = plant.Plant(tank(), (104, 128), (base, slow), (base, slow), 4.9e-3, 2.3e-9, 0.1, 20e-9, 1.9)
        self.assertAlmostEqual(found.growth_rate(104, "empty"), small_signal_rate(104), delta=1)
        self.assertAlmostEqual(found.growth_rate(128, "pulsed"), 0.95 * small_signal_rate(128), delta=1)
        far = found.conductance_offset("empty", 128)
        self.assertGreater(far, 0)
        self.assertAlmostEqual(found.conductance_offset("empty", 116), far / 2, delta=1e-15)
        self.assertEqual(found.conductance_offset("empty", 200), far)
        self.assertEqual(found.conductance_offset("empty", 50), 0.0)
        # each code takes the start of the nearest run
        self.assertEqual(found.receiver(110, "empty").start_s, 4e-9)
        self.assertEqual(found.receiver(125, "empty").start_s, 5e-9)

    def test_runs_must_match_their_codes(self):
        growth = model().after_empty[0]
        for codes, growths in (((128, 104), (growth, growth)), ((104,), (growth, growth)), ((), ()), ((20,), (growth,))):
            with self.assertRaises(plant.PlantError):
                plant.Plant(tank(), codes, growths, growths, 4.9e-3, 2.3e-9, 0.1, 20e-9, 1.9)

    def test_noise_rises_with_code_and_falls_after_a_pulse(self):
        found = model()
        self.assertEqual(found.noise_probability(40, "empty"), 0.0)
        low, high = found.noise_probability(110, "empty"), found.noise_probability(130, "empty")
        self.assertGreater(high, low)
        self.assertLess(found.noise_probability(130, "pulsed"), high)
        # the carrier helps
        self.assertGreater(found.carrier_probability(130, "empty", -85), high)

    def test_tables_for_the_harness(self):
        found = model()
        idle = found.probabilities()
        self.assertEqual(set(idle), {"noise_after_empty", "noise_after_pulse", "carrier_after_empty", "carrier_after_pulse"})
        self.assertTrue(all(len(column) == plant.CODES for column in idle.values()))
        self.assertEqual(idle["carrier_after_empty"], idle["noise_after_empty"])

    def test_code_at_rate(self):
        found = model()
        code = found.code_at_rate(0.02)
        self.assertLess(found.noise_rate(code - 1), 0.02)
        self.assertGreater(found.noise_rate(code + 1), 0.02)
        with self.assertRaises(plant.PlantError):
            found.code_at_rate(0.0)

    def test_stored_plant_round_trip(self):
        found = model()
        again = plant.Plant.from_json(found.to_json())
        self.assertEqual(again, found)
        with self.assertRaises(plant.PlantError):
            plant.Plant.from_json('{"tank": {}}')
        with self.assertRaises(plant.PlantError):
            plant.load(CASES / "no_such_plant.json")


class StationaryRate(unittest.TestCase):
    def test_known_rates(self):
        self.assertAlmostEqual(plant.stationary_rate(0.02, 0.02), 0.02, delta=1e-15)
        self.assertAlmostEqual(plant.stationary_rate(0.1, 0.5), 0.1 / 0.6, delta=1e-15)
        self.assertAlmostEqual(plant.stationary_rate(0.5, 0.1), 0.5 / 1.4, delta=1e-15)
        self.assertEqual(plant.stationary_rate(0.0, 0.3), 0.0)

    def test_not_a_probability_fails(self):
        for pair in ((-0.1, 0.1), (0.1, 1.5), (math.nan, 0.1)):
            with self.assertRaises(plant.PlantError):
                plant.stationary_rate(*pair)


class ConditionedManchester(unittest.TestCase):
    def test_without_memory_it_is_the_model(self):
        for carrier, noise in ((0.8, 0.02), (0.95, 0.1), (0.5, 0.0)):
            self.assertAlmostEqual(plant.manchester_error(carrier, carrier, noise, noise),
                                   regen.manchester_error(carrier, noise, 5), delta=1e-12)

    def test_known_answer(self):
        # every carrier window pulses; a noise window pulses with 1/2 only after a pulse. Bit 1 errs when its
        # five noise windows all pulse, 1/32; bit 0 also needs the window before it pulsed, which holds
        # after a 0 and after a 1 whose noise half pulsed throughout
        before = 0.5 + 0.5 / 32
        expected = 0.5 / 32 + 0.5 * before / 32
        self.assertAlmostEqual(plant.manchester_error(1.0, 1.0, 0.0, 0.5), expected, delta=1e-12)

    def test_memory_in_both_directions(self):
        plain = plant.manchester_error(0.9, 0.9, 0.05, 0.05)
        self.assertGreater(plant.manchester_error(0.9, 0.9, 0.05, 0.3), plain)
        self.assertLess(plant.manchester_error(0.9, 0.9, 0.05, 0.01), plain)
        self.assertLess(plant.manchester_error(0.9, 0.97, 0.05, 0.05), plain)
        self.assertGreater(plant.manchester_error(0.9, 0.8, 0.05, 0.05), plain)

    def test_not_a_probability_fails(self):
        with self.assertRaises(plant.PlantError):
            plant.manchester_error(1.2, 0.9, 0.0, 0.0)


class CodeTraces(unittest.TestCase):
    def test_settling_and_median(self):
        # 104 for 1000 windows, then up a step every 256 windows to 110, then 400 windows at 110 and 200 at
        # 111 by turns
        updates = [(1000 + 256 * step, 105 + step) for step in range(6)]
        window = updates[-1][0]
        while window < 99_000:
            window += 400 if updates[-1][1] == 110 else 200
            updates.append((window, 111 if updates[-1][1] == 110 else 110))
        trace = loop.code_trace(104, updates, 100_000)
        median = loop.settled_median(trace)
        self.assertEqual(median, 110)
        # 109 is within one step, so the code settles where it first reaches 109
        self.assertEqual(loop.settling_window(trace, median), 1000 + 256 * 4)
        # held to the median alone, the alternating code never settles
        with self.assertRaises(measure.MeasurementError):
            loop.settling_window(trace, median, steps=0)

    def test_median_weighs_windows_in_both_orders(self):
        for first, second in ((100, 120), (120, 100)):
            # the second code holds 70% of the settled half
            trace = loop.code_trace(first, [(65_000, second)], 100_000)
            self.assertEqual(loop.settled_median(trace), second)

    def test_excursions_inside_and_after_the_hold(self):
        early = loop.code_trace(90, [(2000, 100), (8000, 97), (8300, 100)], 100_000)
        self.assertEqual(loop.settling_window(early, loop.settled_median(early)), 8300)
        late = loop.code_trace(90, [(2000, 100), (20_000, 97), (20_300, 100)], 100_000)
        self.assertEqual(loop.settling_window(late, loop.settled_median(late)), 2000)
        # one step away is still settled
        near = loop.code_trace(90, [(2000, 100), (8000, 99), (8300, 100)], 100_000)
        self.assertEqual(loop.settling_window(near, 100), 2000)
        self.assertEqual(loop.settling_window(loop.code_trace(100, [], 100_000), 100), 0)

    def test_rate_over_the_settled_half(self):
        rates = np.zeros(plant.CODES)
        rates[100], rates[101] = 0.01, 0.03
        trace = loop.code_trace(0, [(10, 100), (75_000, 101)], 100_000)
        self.assertAlmostEqual(loop.settled_rate(trace, rates), (25_000 * 0.01 + 25_000 * 0.03) / 50_000, delta=1e-12)
        self.assertAlmostEqual(loop.settled_rate(loop.code_trace(0, [(10, 101), (75_000, 100)], 100_000), rates),
                               0.02, delta=1e-12)

    def test_unsettled_runs_fail(self):
        ends_away = loop.code_trace(100, [(10, 104), (60_000, 110), (95_000, 104)], 100_000)
        with self.assertRaises(measure.MeasurementError):
            loop.settling_window(ends_away, 110)
        late = loop.code_trace(60, [(70_000, 104)], 100_000)
        with self.assertRaises(measure.MeasurementError):
            loop.settling_window(late, 104)

    def test_garbled_traces_fail(self):
        for start, updates, windows in ((100, [(10, 101), (10, 102)], 1000), (100, [(20, 101), (10, 102)], 1000),
                                        (100, [(10, 256)], 1000), (100, [(1000, 101)], 1000), (300, [], 1000),
                                        (100, [(10,)], 1000), (100, [(10, 101.5)], 1000), (100, [], 0),
                                        (100, [(0, 101)], 1000)):
            with self.assertRaises(measure.MeasurementError):
                loop.code_trace(start, updates, windows)
        with self.assertRaises(measure.MeasurementError):
            loop.settled_rate(loop.code_trace(100, [], 1000), [0.01] * 255)

    def test_stored_fits(self):
        with self.assertRaises(measure.MeasurementError):
            loop.load_fit(CASES / "no_such_fit.json")
        with self.assertRaises((measure.MeasurementError, plant.PlantError)):
            loop.load_fit(CASES / "loop_fit_short_tank.json")

    def test_log_gain_change_in_both_directions(self):
        cool, warm = model(), model(tank(offset=22e-6))
        change = loop.log_gain_change(cool, warm, 120, 120)
        self.assertLess(change, 0)
        self.assertAlmostEqual(loop.log_gain_change(warm, cool, 120, 120), -change, delta=1e-9)
        self.assertAlmostEqual(loop.log_gain_change(cool, cool, 120, 124), cool.log_gain(124) - cool.log_gain(120), delta=1e-12)


if __name__ == "__main__":
    unittest.main()
