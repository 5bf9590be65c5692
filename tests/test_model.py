import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from harness import measure  # noqa: E402
import model_mds  # noqa: E402
from model import blocks, regen  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def receiver(**changes):
    values = dict(capacitance_f=2.41e-12, conductance_s=-77e-6, detuning_hz=0.0, transconductance_s=5e-3,
                  noise_density=2.3e-9, slicing_level_v=0.1, filter_s=20e-9, detector_law=2.0, window_s=250e-9)
    return regen.Receiver(**(values | changes))


class Distributions(unittest.TestCase):
    def test_rice_without_carrier_is_rayleigh(self):
        for b in (0.3, 1.0, 2.5, 5.0):
            self.assertAlmostEqual(regen.rice_tail(0.0, b) / regen.rayleigh_tail(b), 1, delta=1e-9)
        self.assertAlmostEqual(regen.rayleigh_tail(2.0), math.exp(-2), delta=1e-15)

    def test_rice_at_its_mean(self):
        # Q1(a, a) = (1 + exp(-a^2) I0(a^2)) / 2
        for a in (1.0, 2.0, 4.0):
            self.assertAlmostEqual(regen.rice_tail(a, a), (1 + math.exp(-a * a) * np.i0(a * a)) / 2, delta=1e-9)

    def test_rice_in_both_orders(self):
        # Q1(a, b) + Q1(b, a) = 1 + exp(-(a^2 + b^2) / 2) I0(a b)
        total = regen.rice_tail(1.0, 3.0) + regen.rice_tail(3.0, 1.0)
        self.assertAlmostEqual(total, 1 + math.exp(-5) * np.i0(3.0), delta=1e-9)
        self.assertLess(regen.rice_tail(1.0, 3.0), 0.1)
        self.assertGreater(regen.rice_tail(3.0, 1.0), 0.9)

    def test_rice_far_tail(self):
        # a large seed over a high threshold: Q1 tends to the Gaussian tail of (b - a), corrected by sqrt(b/a)
        a, b = 30.0, 36.0
        gaussian = 0.5 * math.erfc((b - a) / math.sqrt(2))
        self.assertAlmostEqual(regen.rice_tail(a, b) / gaussian, 1, delta=0.12)
        self.assertLess(regen.rice_tail(a, b), 2e-9)

    def test_garbled_arguments_fail(self):
        for a, b in ((-1.0, 1.0), (1.0, float("nan")), (float("inf"), 1.0)):
            with self.assertRaises(regen.ModelError):
                regen.rice_tail(a, b)
        with self.assertRaises(regen.ModelError):
            regen.rayleigh_tail(-0.1)


class Manchester(unittest.TestCase):
    def test_one_window_a_half(self):
        # an error when the carrier half misses, or when both halves pulse (a tie)
        self.assertAlmostEqual(regen.manchester_error(0.9, 0.2, 1), 0.1 + 0.9 * 0.2, delta=1e-12)
        self.assertAlmostEqual(regen.manchester_error(0.2, 0.9, 1), 0.8 + 0.2 * 0.9, delta=1e-12)

    def test_ends(self):
        self.assertEqual(regen.manchester_error(1.0, 0.0, 5), 0.0)
        self.assertEqual(regen.manchester_error(0.0, 0.0, 5), 1.0)

    def test_five_windows(self):
        # with no noise pulse, only a carrier half with no pulse at all ties
        self.assertAlmostEqual(regen.manchester_error(0.5, 0.0, 5), 0.5 ** 5, delta=1e-12)

    def test_bad_probability_fails(self):
        with self.assertRaises(regen.ModelError):
            regen.manchester_error(1.2, 0.0, 5)
        with self.assertRaises(regen.ModelError):
            regen.manchester_error(0.5, float("nan"), 5)


class TwentyEighty(unittest.TestCase):
    def test_half_probability(self):
        # 3 of 6 windows of a fair coin: 42 of 64 outcomes reach it
        self.assertAlmostEqual(regen.twenty_eighty_error(0.5, 0.0), 22 / 64 / 2, delta=1e-12)
        self.assertAlmostEqual(regen.twenty_eighty_error(1.0, 0.5), 42 / 64 / 2, delta=1e-12)

    def test_missed_ones(self):
        # fewer than 3 of 6 carrier windows at 0.8
        missed = 0.2 ** 6 + 6 * 0.8 * 0.2 ** 5 + 15 * 0.8 ** 2 * 0.2 ** 4
        self.assertAlmostEqual(regen.twenty_eighty_error(0.8, 0.0), missed / 2, delta=1e-12)
        self.assertEqual(regen.twenty_eighty_error(1.0, 0.0), 0.0)

    def test_receiver(self):
        found = receiver()
        level = -82.0
        self.assertEqual(found.twenty_eighty_error_rate(level),
                         regen.twenty_eighty_error(found.pulse_probability(level), found.noise_pulse_probability))

    def test_bad_arguments_fail(self):
        with self.assertRaises(regen.ModelError):
            regen.twenty_eighty_error(-0.1, 0.0)
        with self.assertRaises(regen.ModelError):
            regen.twenty_eighty_error(0.5, float("inf"))
        with self.assertRaises(regen.ModelError):
            regen.twenty_eighty_error(0.5, 0.0, counted=6, needed=7)


class Search(unittest.TestCase):
    def test_logistic_curve(self):
        def curve(dbm):
            return 1 / (1 + math.exp(-(dbm + 75)))
        self.assertAlmostEqual(regen.mds_search(curve, 0.5, -100, -50), -75, delta=0.02)
        self.assertAlmostEqual(regen.mds_search(curve, 0.9, -100, -50), -75 + math.log(9), delta=0.02)

    def test_out_of_range_fails(self):
        def curve(dbm):
            return 1 / (1 + math.exp(-(dbm + 75)))
        with self.assertRaises(regen.ModelError):
            regen.mds_search(curve, 0.5, -70, -50)
        with self.assertRaises(regen.ModelError):
            regen.mds_search(curve, 0.5, -100, -80)


class Receiver(unittest.TestCase):
    def test_growth(self):
        found = receiver()
        self.assertAlmostEqual(found.growth_rate, 77e-6 / (2 * 2.41e-12), delta=1)
        self.assertAlmostEqual(found.log_gain, 3.994, delta=0.002)
        self.assertAlmostEqual(found.filter_lag_nat, math.log1p(2 * found.growth_rate * 20e-9) / 2, delta=1e-12)

    def test_long_window_seeds(self):
        # with the window long against 1 / sigma, the carrier's seed is Gm V / |G| and the noise's
        # variance S / 4 C |G|
        found = receiver(window_s=20e-6)
        volts = regen.available_amplitude(-70)
        self.assertAlmostEqual(volts, 2e-4, delta=1e-9)
        self.assertAlmostEqual(found.carrier_seed(-70) / (5e-3 * volts / 77e-6), 1, delta=1e-6)
        expected = math.sqrt((5e-3 * 2.3e-9) ** 2 / (4 * 2.41e-12 * 77e-6))
        self.assertAlmostEqual(found.noise_seed / expected, 1, delta=1e-6)

    def test_detuning_lowers_the_seed(self):
        tuned, detuned = receiver(), receiver(detuning_hz=2e6)
        self.assertLess(detuned.carrier_seed(-70), tuned.carrier_seed(-70))
        self.assertAlmostEqual(receiver(detuning_hz=-2e6).carrier_seed(-70), detuned.carrier_seed(-70), delta=1e-12)

    def test_probability_and_mds(self):
        found = receiver()
        mds = found.mds_dbm()
        self.assertAlmostEqual(found.pulse_probability(mds) ** 20, 0.5, delta=0.01)
        self.assertLess(found.pulse_probability(mds - 2), found.pulse_probability(mds))
        # twice the transconductance with half the noise density leaves the noise seed as it was, and moves
        # the MDS down by 6 dB
        stronger = receiver(transconductance_s=10e-3, noise_density=1.15e-9)
        self.assertAlmostEqual(stronger.noise_seed / found.noise_seed, 1, delta=1e-9)
        self.assertAlmostEqual(stronger.mds_dbm() - mds, -20 * math.log10(2), delta=0.05)
        self.assertLess(found.bit_error_rate(mds + 3), found.bit_error_rate(mds - 3))

    def test_linear_threshold_is_the_filter_lag(self):
        found = receiver()
        excess = math.log(found.seed_threshold_v / found.slicing_level_v) + found.log_gain
        self.assertAlmostEqual(excess, found.filter_lag_nat, delta=2e-3)
        self.assertAlmostEqual(found.decision_excess_nat, found.filter_lag_nat, delta=2e-3)
        self.assertAlmostEqual(receiver(filter_s=0.0).decision_excess_nat, 0.0, delta=1e-5)

    def test_limiting_raises_the_threshold(self):
        table = [(linear, linear / math.sqrt(1 + (linear / 0.2) ** 2)) for linear in np.geomspace(1e-3, 10, 50)]
        limited = receiver(limiting=table)
        self.assertAlmostEqual(float(limited.limited(0.1)), 0.1 / math.sqrt(1.25), delta=2e-4)
        self.assertAlmostEqual(float(limited.limited(1e-4)), 1e-4, delta=1e-8)
        self.assertGreater(limited.seed_threshold_v, receiver().seed_threshold_v * 1.1)
        self.assertGreater(limited.mds_dbm(), receiver().mds_dbm())

    def test_start_shortens_the_window(self):
        late = receiver(start_s=10e-9)
        self.assertAlmostEqual(late.log_gain, late.growth_rate * 240e-9, delta=1e-9)
        self.assertGreater(late.mds_dbm(), receiver().mds_dbm())

    def test_garbled_limiting_fails(self):
        with self.assertRaises(regen.ModelError):
            receiver(limiting=[(1e-3, 1e-3), (1e-2, 5e-3), (5e-3, 6e-3)])
        with self.assertRaises(regen.ModelError):
            receiver(limiting=[(1e-3, 1e-3), (1e-2, 5e-3), (2e-2, 4e-3)])
        with self.assertRaises(regen.ModelError):
            receiver(start_s=-1e-9)

    def test_noise_margin(self):
        found = receiver()
        # the median of the largest of 20 Rayleigh samples is 2.60 times their scale
        largest = found.noise_seed * 2.600 * math.exp(found.log_gain)
        self.assertAlmostEqual(found.noise_margin_nat(), math.log(0.1 / largest), delta=2e-3)
        self.assertGreater(receiver(noise_density=1e-9).noise_margin_nat(), found.noise_margin_nat() + 0.8)

    def test_noise_alone_above_the_level_fails(self):
        with self.assertRaises(regen.ModelError):
            receiver(noise_density=2e-7).mds_dbm()

    def test_no_regeneration_fails(self):
        with self.assertRaises(regen.ModelError):
            receiver(conductance_s=5e-6)
        with self.assertRaises(regen.ModelError):
            receiver(slicing_level_v=float("nan"))


class BlockRuns(unittest.TestCase):
    def test_noise_transfer(self):
        log = "inoise_spectrum = 2.0e-09\nonoise_spectrum = 4.0e-06\n"
        self.assertAlmostEqual(blocks.noise_transfer(log), 2000, delta=1e-6)

    def test_noise_log_without_input_referred_density_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.noise_transfer((CASES / "noise_no_input_referred.log").read_text())

    def test_ramp_level(self):
        self.assertAlmostEqual(blocks.ramp_level("t_ramp              =  2.25e-06\n"), 0.12, delta=1e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.ramp_level("t_ramp_other = 1e-6\n")
        with self.assertRaises(blocks.BlockError):
            blocks.ramp_level("t_ramp = 5e-06\n")

    def test_step_response(self):
        time = np.arange(0, 700e-9, 0.1e-9)
        signal = 0.3 + np.where(time >= 250e-9, 5e-3 * (1 - np.exp(-(time - 250e-9) / 20e-9)), 0.0)
        change, constant = blocks.step_response(time, signal, 250e-9)
        self.assertAlmostEqual(change / 5e-3, 1, delta=1e-3)
        self.assertAlmostEqual(constant / 20e-9, 1, delta=0.01)
        falling = 0.3 - (signal - 0.3)
        change, constant = blocks.step_response(time, falling, 250e-9)
        self.assertAlmostEqual(change / -5e-3, 1, delta=1e-3)
        self.assertAlmostEqual(constant / 20e-9, 1, delta=0.01)

    def test_flat_or_short_step_fails(self):
        time = np.arange(0, 700e-9, 0.1e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.step_response(time, np.full_like(time, 0.3), 250e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.step_response(time[:100], time[:100], 250e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.step_response(time, np.where(time > 1, np.nan, 0.0), 250e-9)

    def test_detector_law(self):
        self.assertAlmostEqual(blocks.detector_law(0.07, 0.07 ** 2, 0.14, 0.14 ** 2), 2.0, delta=1e-12)
        self.assertAlmostEqual(blocks.detector_law(0.07, 0.07, 0.14, 0.14), 1.0, delta=1e-12)
        with self.assertRaises(blocks.BlockError):
            blocks.detector_law(0.14, 0.14 ** 2, 0.07, 0.07 ** 2)

    def test_admittance_at(self):
        table = {"x": np.array([400e6, 450e6]), "g": np.array([1e-5, 3e-5]), "b": np.array([-1e-3, 1e-3])}
        self.assertAlmostEqual(blocks.admittance_at(table, 425e6), complex(2e-5, 0), delta=1e-12)
        with self.assertRaises(blocks.BlockError):
            blocks.admittance_at(table, 500e6)


class HeldWindow(unittest.TestCase):
    found = receiver()

    def linear(self, elapsed):
        return self.found.envelope(-70, elapsed)

    def test_growth_fit(self):
        time = np.arange(0, 300e-9, 0.1e-9)
        scale = 5e-3 * regen.available_amplitude(-78) / (2 * 2.41e-12)
        for rate, start in ((10e6, 3e-9), (17e6, 8e-9)):
            envelope = np.maximum(regen.linear_growth(scale, rate, -0.4e6, time - start), 1e-5)
            found_rate, found_start = blocks.growth_fit(time, envelope, scale, 15e6, -0.4e6)
            self.assertAlmostEqual(found_rate / rate, 1, delta=0.005)
            self.assertAlmostEqual(found_start, start, delta=0.2e-9)

    def test_growth_fit_out_of_its_range_fails(self):
        time = np.arange(0, 300e-9, 0.1e-9)
        scale = 5e-3 * regen.available_amplitude(-78) / (2 * 2.41e-12)
        with self.assertRaises(blocks.BlockError):
            blocks.growth_fit(time, np.full_like(time, 0.05), scale, 15e6, 0.0)
        slow = np.maximum(regen.linear_growth(scale, 5e6, 0.0, time - 3e-9), 1e-5)
        with self.assertRaises(blocks.BlockError):
            blocks.growth_fit(time, slow, scale, 15e6, 0.0)

    def test_limiting_table(self):
        time = np.arange(0, 500e-9, 0.1e-9)
        linear = self.linear(np.maximum(time - 5e-9, 0))
        envelope = linear / np.sqrt(1 + (linear / 0.2) ** 2)
        table = np.array(blocks.limiting_table(time, envelope, self.linear, 5e-9))
        self.assertTrue(np.all(np.diff(table[:, 0]) > 0))
        self.assertAlmostEqual(np.interp(0.1, table[:, 0], table[:, 1]), 0.1 / math.sqrt(1.25), delta=2e-3)
        self.assertLess(table[-1, 1], 0.2)
        with self.assertRaises(blocks.BlockError):
            blocks.limiting_table(time[:10], envelope[:10], self.linear, 5e-9)


class CoreMds(unittest.TestCase):
    def test_bracket(self):
        self.assertEqual(model_mds.core_mds({-80.0: 15, -76.0: 20}), -76.0)
        self.assertEqual(model_mds.core_mds({-76.0: 20, -80.0: 15}), -76.0)

    def test_widening(self):
        self.assertEqual(model_mds.core_mds({-80.0: 20, -76.0: 20}), "below")
        self.assertEqual(model_mds.core_mds({-80.0: 3, -76.0: 19}), "above")
        self.assertEqual(model_mds.core_mds({-84.0: 2, -80.0: 20, -76.0: 20}), -80.0)

    def test_the_highest_run_of_full_counts(self):
        self.assertEqual(model_mds.core_mds({-84.0: 20, -80.0: 15, -76.0: 20}), -76.0)

    def test_garbled_counts_fail(self):
        for pulses in ({}, {-80.0: 21}, {-80.0: -1}, {-80.0: 19.5}, {float("nan"): 20}):
            with self.assertRaises(measure.MeasurementError):
                model_mds.core_mds(pulses)


if __name__ == "__main__":
    unittest.main()
