import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, ngspice, rxbench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def tank_admittance(frequency, resistance, inductance, capacitance, conductance=0.0):
    """Series R-L branch in parallel with C and a conductance, as the tank model is built."""
    omega = 2 * math.pi * frequency
    admittance = 1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance + conductance
    return admittance.real, admittance.imag


class Resonance(unittest.TestCase):
    def test_lc_tank(self):
        frequency = np.linspace(380e6, 500e6, 1201)
        real, imag = tank_admittance(frequency, 0.0, 56e-9, 2.41e-12, conductance=-1e-4)
        found = measure.resonance(frequency, real, imag)
        expected = 1 / (2 * math.pi * math.sqrt(56e-9 * 2.41e-12))
        self.assertAlmostEqual(found.frequency_hz / expected, 1, delta=1e-4)
        self.assertAlmostEqual(found.capacitance_f / 2.41e-12, 1, delta=0.01)
        self.assertAlmostEqual(found.conductance_s / -1e-4, 1, delta=0.01)

    def test_lossy_tank_gives_the_parallel_loss(self):
        frequency = np.linspace(380e6, 500e6, 2401)
        real, imag = tank_admittance(frequency, 12.7, 56e-9, 2.41e-12)
        found = measure.resonance(frequency, real, imag)
        parallel = (2 * math.pi * found.frequency_hz * 56e-9) ** 2 / 12.7
        self.assertAlmostEqual(found.conductance_s * parallel, 1, delta=0.02)

    def test_sign_of_log_gain(self):
        growing = measure.Resonance(433e6, -0.077e-3, 2.41e-12)
        self.assertAlmostEqual(growing.log_gain(250e-9), 4.0, delta=0.05)
        self.assertLess(measure.Resonance(433e6, 0.077e-3, 2.41e-12).log_gain(250e-9), 0)

    def test_no_crossing_fails(self):
        frequency = np.linspace(380e6, 400e6, 101)
        real, imag = tank_admittance(frequency, 0.0, 56e-9, 2.41e-12)
        with self.assertRaises(measure.MeasurementError):
            measure.resonance(frequency, real, imag)

    def test_garbled_input_fails(self):
        with self.assertRaises(measure.MeasurementError):
            measure.resonance([1, 2, 3], [0, 0], [0, 1, 2])
        with self.assertRaises(measure.MeasurementError):
            measure.resonance([1, 2, 3], [0, float("nan"), 0], [-1, 0.5, 2])


class Trims(unittest.TestCase):
    def test_tune_code_picks_nearest_either_side(self):
        frequencies = {code: 470e6 - 5e6 * code for code in range(16)}
        self.assertEqual(measure.tune_code(frequencies)[0], 7)   # 435 MHz against 430 MHz
        frequencies = {code: 471e6 - 5e6 * code for code in range(16)}
        self.assertEqual(measure.tune_code(frequencies)[0], 8)   # 431 MHz against 436 MHz
        code, error = measure.tune_code({0: 440e6, 1: 430e6})
        self.assertEqual(code, 1)
        self.assertAlmostEqual(error, 100 * (430 - 433) / 433)

    def test_tune_out_of_range_gives_end_code_and_its_error(self):
        code, error = measure.tune_code({0: 460e6, 1: 455e6, 2: 450e6})
        self.assertEqual(code, 2)
        self.assertAlmostEqual(error, 100 * 17 / 433)

    def test_tune_code_refuses_rising_frequency(self):
        with self.assertRaises(measure.MeasurementError):
            measure.tune_code({0: 430e6, 1: 440e6})

    def test_startup_code(self):
        conductances = {code: 1e-4 - 1e-5 * code for code in range(0, 64, 4)}
        self.assertEqual(measure.startup_code(conductances), 12)
        self.assertEqual(measure.startup_code({3: 2e-6, 4: -1e-6, 5: -4e-6}), 4)

    def test_startup_sign(self):
        # a code with positive conductance is a loss, never the start-up
        self.assertEqual(measure.startup_code({0: -1e-6, 1: -2e-6}), 0)
        with self.assertRaises(measure.TrimRangeError):
            measure.startup_code({0: 3e-6, 1: 2e-6, 2: 1e-6})

    def test_operating_code_fails_past_top(self):
        self.assertEqual(measure.operating_code(20, 18), 38)
        self.assertEqual(measure.operating_code(45, 18), 63)
        with self.assertRaises(measure.TrimRangeError):
            measure.operating_code(46, 18)


class SweepSpan(unittest.TestCase):
    def test_span_on_the_points_of_the_whole_sweep(self):
        start, stop, points = measure.sweep_span(350e6, 520e6, 341, 413.69e6, 453.69e6)
        self.assertEqual((start, stop, points), (413.5e6, 454e6, 82))
        whole = np.linspace(350e6, 520e6, 341)
        self.assertTrue(np.array_equal(np.linspace(start, stop, points), whole[127:209]))

    def test_span_ends_on_points_are_kept(self):
        self.assertEqual(measure.sweep_span(350e6, 520e6, 341, 400e6, 410e6), (400e6, 410e6, 21))
        self.assertEqual(measure.sweep_span(0.0, 10.0, 11, 3.0, 3.0), (3.0, 3.0, 1))

    def test_span_is_clipped_to_the_sweep(self):
        self.assertEqual(measure.sweep_span(350e6, 520e6, 341, 340e6, 351.2e6), (350e6, 351.5e6, 4))
        self.assertEqual(measure.sweep_span(350e6, 520e6, 341, 519.1e6, 600e6), (519e6, 520e6, 3))

    def test_span_outside_or_reversed_fails(self):
        for low, high in ((300e6, 340e6), (530e6, 540e6), (440e6, 430e6), (float("nan"), 440e6)):
            with self.assertRaises(measure.MeasurementError):
                measure.sweep_span(350e6, 520e6, 341, low, high)
        with self.assertRaises(measure.MeasurementError):
            measure.sweep_span(350e6, 520e6, 1, 400e6, 410e6)


class Calibration(unittest.TestCase):
    def search(self, first, low, high):
        return measure.first_high_code(lambda code: code >= first, low, high)

    def test_finds_every_code_of_the_bracket(self):
        for first in range(12, 20):
            code, tried = self.search(first, 12, 19)
            self.assertEqual(code, first)
            self.assertLessEqual(len(tried), 4)

    def test_three_runs_inside_the_bracket(self):
        code, tried = self.search(14, 12, 19)
        self.assertEqual(code, 14)
        self.assertEqual([code for code, _ in tried], [15, 13, 14])
        self.assertEqual([high for _, high in tried], [True, False, True])

    def test_codes_tried_first(self):
        runs = {}
        for first in range(12, 20):
            code, tried = measure.first_high_code(lambda code: code >= first, 12, 19, [12, 13])
            self.assertEqual(code, first)
            runs[first] = [code for code, _ in tried]
        self.assertEqual(runs[12], [12, 11])
        self.assertEqual(runs[13], [12, 13])
        self.assertEqual(runs[14], [12, 13, 16, 14])
        self.assertEqual(runs[19], [12, 13, 16, 17, 18, 19])

    def test_codes_tried_first_outside_what_is_left_are_skipped(self):
        code, tried = measure.first_high_code(lambda code: code >= 15, 12, 19, [16, 13, 17, 25])
        self.assertEqual(code, 15)
        self.assertEqual([code for code, _ in tried], [16, 13, 14, 15])

    def test_codes_tried_first_still_fail_outside_the_bracket(self):
        with self.assertRaises(measure.TrimRangeError):
            measure.first_high_code(lambda code: code >= 11, 12, 19, [12, 13])
        with self.assertRaises(measure.TrimRangeError):
            measure.first_high_code(lambda code: code >= 20, 12, 19, [12, 13])

    def test_outside_the_bracket_fails(self):
        with self.assertRaises(measure.TrimRangeError):
            self.search(20, 12, 19)
        with self.assertRaises(measure.TrimRangeError):
            self.search(11, 12, 19)

    def test_empty_bracket_fails(self):
        with self.assertRaises(measure.MeasurementError):
            self.search(5, 8, 7)
        with self.assertRaises(measure.MeasurementError):
            self.search(1, 0, 7)

    def test_operating_offset_is_a_share_of_the_tail(self):
        self.assertEqual(rxbench.gain_offset(14), 7)      # 0.19 * 37 = 7.03
        self.assertEqual(rxbench.gain_offset(27), 10)     # 9.5 rounds up
        self.assertEqual(rxbench.gain_offset(40), 12)     # 11.97
        self.assertEqual(measure.operating_code(49, rxbench.gain_offset(49)), 63)   # 13.68

    def test_operating_code_past_the_top_fails(self):
        trims = rxbench.Trims(7, 0.0, {}, {}, 46, calibrated=50)   # 50 + 14
        with self.assertRaises(measure.TrimRangeError):
            trims.operating()
        with self.assertRaises(measure.MeasurementError):
            rxbench.Trims(7, 0.0, {}, {}, 11).operating()
        self.assertEqual(rxbench.Trims(7, 0.0, {}, {}, 11, calibrated=14).operating(), 21)

    def test_nearest_code_rounds_halves_up(self):
        self.assertEqual(measure.nearest_code(0.19 * 50), 10)   # 9.5
        self.assertEqual(measure.nearest_code(10.5), 11)
        self.assertEqual(measure.nearest_code(10.49), 10)
        with self.assertRaises(measure.MeasurementError):
            measure.nearest_code(float("nan"))


class Margins(unittest.TestCase):
    PERIOD = 1 / 433e6
    WINDOW = 250e-9

    def windows(self, finals, rate=16e6, step=0.05e-9):
        """Windows of 250 ns, 1 us apart, each a carrier that grows at rate (1/s) to its final amplitude
        at the window's end and is quiet between windows."""
        starts = [1e-6 + index * 1e-6 for index in range(len(finals))]
        time = np.arange(0, starts[-1] + 0.5e-6, step)
        signal = np.zeros_like(time)
        for start, final in zip(starts, finals):
            inside = (time >= start) & (time <= start + self.WINDOW)
            amplitude = final * np.exp(rate * (time[inside] - start - self.WINDOW))
            signal[inside] = amplitude * np.sin(2 * np.pi * 433e6 * time[inside])
        return time, signal, starts

    def test_envelope_of_a_sine(self):
        time = np.arange(0, 100e-9, 0.05e-9)
        found = measure.envelope(time, 0.1 * np.sin(2 * np.pi * 433e6 * time), self.PERIOD)
        self.assertAlmostEqual(found[-1], 0.1, delta=0.001)
        self.assertLess(found[2], 0.05)

    def test_noise_margin_known_and_worst_in_both_orders(self):
        for finals in ([0.05, 0.08], [0.08, 0.05]):
            time, signal, starts = self.windows(finals)
            margins = measure.noise_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)
            self.assertAlmostEqual(min(margins), math.log(0.1 / 0.08), delta=0.04)
            self.assertAlmostEqual(max(margins), math.log(2), delta=0.04)

    def test_noise_above_the_level_is_negative(self):
        time, signal, starts = self.windows([0.2])
        margins = measure.noise_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)
        self.assertAlmostEqual(margins[0], -math.log(2), delta=0.04)

    def test_carrier_margin_is_rate_times_time_left(self):
        # an envelope that would reach 0.3 V at the window's end crosses 0.1 V ln(3) / rate before it
        time, signal, starts = self.windows([0.3, 0.3], rate=16e6)
        margins = measure.carrier_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)
        for margin in margins:
            self.assertAlmostEqual(margin, math.log(3), delta=0.04)
        time, signal, starts = self.windows([0.3], rate=32e6)
        margin = measure.carrier_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)[0]
        self.assertAlmostEqual(margin, math.log(3), delta=0.08)

    def test_carrier_worst_in_both_orders(self):
        for finals in ([0.15, 0.4], [0.4, 0.15]):
            time, signal, starts = self.windows(finals)
            margins = measure.carrier_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)
            self.assertAlmostEqual(min(margins), math.log(1.5), delta=0.04)
            self.assertAlmostEqual(max(margins), math.log(4), delta=0.04)

    def test_carrier_short_of_the_level_is_negative(self):
        time, signal, starts = self.windows([0.05])
        margin = measure.carrier_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)[0]
        self.assertAlmostEqual(margin, -math.log(2), delta=0.04)

    def test_window_that_starts_loud_fails(self):
        time, signal, starts = self.windows([0.3], rate=1e6)
        with self.assertRaises(measure.MeasurementError):
            measure.carrier_margins(time, signal, starts, self.WINDOW, 0.1, self.PERIOD)

    def test_missing_or_garbled_input_fails(self):
        time, signal, starts = self.windows([0.3])
        with self.assertRaises(measure.MeasurementError):
            measure.noise_margins(time, signal, [], self.WINDOW, 0.1, self.PERIOD)
        with self.assertRaises(measure.MeasurementError):
            measure.noise_margins(time, signal, [starts[0] + 1e-6], self.WINDOW, 0.1, self.PERIOD)
        garbled = signal.copy()
        garbled[10] = float("nan")
        with self.assertRaises(measure.MeasurementError):
            measure.carrier_margins(time, garbled, starts, self.WINDOW, 0.1, self.PERIOD)
        with self.assertRaises(measure.MeasurementError):
            measure.noise_margins(time[:-1], signal, starts, self.WINDOW, 0.1, self.PERIOD)
        with self.assertRaises(measure.MeasurementError):
            measure.noise_margins(time, signal, starts, self.WINDOW, 0.0, self.PERIOD)


class Noise(unittest.TestCase):
    def test_noiseless_front_end_is_0_db_at_290_k(self):
        self.assertAlmostEqual(measure.noise_figure_db(4e-18, 4e-18, 290 - 273.15), 0, places=9)

    def test_factor_of_two_is_3_db(self):
        self.assertAlmostEqual(measure.noise_figure_db(8e-18, 4e-18, 16.85), 10 * math.log10(2), places=6)
        # the source's own noise at 70 C is scaled to 290 K: the excess 4e-18 counts against 4e-18 * 290/343.15
        expected = 10 * math.log10((4e-18 + 4e-18 * 290 / 343.15) / (4e-18 * 290 / 343.15))
        self.assertAlmostEqual(measure.noise_figure_db(8e-18, 4e-18, 70), expected, places=6)

    def test_swapped_arguments_fail(self):
        with self.assertRaises(measure.MeasurementError):
            measure.noise_figure_db(4e-18, 8e-18, 27)
        with self.assertRaises(measure.MeasurementError):
            measure.noise_figure_db(float("nan"), 4e-18, 27)

    def test_step_sigma(self):
        # 1 nV/sqrt(Hz) held for 0.2 ns at DC: sigma = 1e-9 / sqrt(4e-10) = 50 uV
        self.assertAlmostEqual(measure.noise_step_sigma(1e-9, 0.2e-9, 0, interpolated=False), 5e-5, delta=1e-9)
        held = measure.noise_step_sigma(1e-9, 0.2e-9, 433e6, interpolated=False)
        self.assertGreater(held, 5e-5)
        self.assertGreater(measure.noise_step_sigma(1e-9, 0.2e-9, 433e6), held)

    def test_held_noise_density(self):
        rng = np.random.default_rng(7)
        step = 0.2e-9
        sigma = measure.noise_step_sigma(2e-9, step, 0, interpolated=False)
        samples = rng.normal(0, sigma, 2 ** 16)
        spectrum = np.abs(np.fft.rfft(samples)) ** 2 * 2 * step / len(samples)
        low = spectrum[1:len(spectrum) // 10].mean()
        self.assertAlmostEqual(math.sqrt(low) / 2e-9, 1, delta=0.05)

    def test_interpolated_noise_density_at_the_carrier(self):
        # linear interpolation of 0.2 ns samples, resampled every 0.02 ns, gives 2 nV/sqrt(Hz) near 433 MHz
        rng = np.random.default_rng(11)
        step, fine = 0.2e-9, 0.02e-9
        sigma = measure.noise_step_sigma(2e-9, step, 433e6)
        samples = rng.normal(0, sigma, 2 ** 14)
        time = np.arange(len(samples) * 10) * fine
        wave = np.interp(time, np.arange(len(samples)) * step, samples)
        spectrum = np.abs(np.fft.rfft(wave)) ** 2 * 2 * fine / len(wave)
        frequency = np.fft.rfftfreq(len(wave), fine)
        band = (frequency > 400e6) & (frequency < 466e6)
        self.assertAlmostEqual(math.sqrt(spectrum[band].mean()) / 2e-9, 1, delta=0.06)

    def test_available_power(self):
        self.assertAlmostEqual(measure.available_power_amplitude(-70), 200e-6, delta=1e-9)
        self.assertAlmostEqual(measure.available_power_amplitude(-60) / measure.available_power_amplitude(-70),
                               math.sqrt(10), places=9)


class TrapezoidalFrequency(unittest.TestCase):
    def test_known_answer(self):
        # atan(pi 433e6 1e-10) / (pi 1e-10), by hand: 430.358 MHz
        self.assertAlmostEqual(measure.trapezoidal_frequency(433e6, 1e-10) / 1e6, 430.358, delta=0.002)

    def test_integrated_resonator(self):
        # a lossless LC stepped by the trapezoidal rule rings at the mapped frequency
        step, omega = 1e-10, 2 * math.pi * 433e6
        system = np.array([[0, 1], [-omega ** 2, 0]])
        identity = np.eye(2)
        update = np.linalg.solve(identity - system * step / 2, identity + system * step / 2)
        state, signs = np.array([1.0, 0.0]), []
        for _ in range(20000):
            state = update @ state
            signs.append(state[0] > 0)
        rises = np.flatnonzero(np.diff(np.array(signs, dtype=int)) == 1)
        ringing = (len(rises) - 1) / ((rises[-1] - rises[0]) * step)
        self.assertAlmostEqual(ringing / measure.trapezoidal_frequency(433e6, step), 1, delta=2e-4)

    def test_order_and_limit(self):
        self.assertLess(measure.trapezoidal_frequency(433e6, 2e-10), measure.trapezoidal_frequency(433e6, 1e-10))
        self.assertAlmostEqual(measure.trapezoidal_frequency(433e6, 1e-15) / 433e6, 1, places=9)

    def test_bad_input(self):
        for frequency, step in ((433e6, 0), (433e6, -1e-10), (0, 1e-10), (float("nan"), 1e-10)):
            with self.assertRaises(measure.MeasurementError):
                measure.trapezoidal_frequency(frequency, step)


class Pulses(unittest.TestCase):
    def square(self, highs, period=1e-6, step=1e-9, vdd=1.8, edge_at=0.5e-6):
        time = np.arange(0, period * (len(highs) + 1), step)
        data = np.zeros_like(time)
        for index, high in enumerate(highs):
            if high:
                data[(time >= index * period + edge_at) & (time < index * period + edge_at + 0.2e-6)] = vdd
        return time, data

    def test_counts_each_period(self):
        pattern = [1, 1, 0, 1, 0, 0, 1, 1, 1, 0]
        time, data = self.square(pattern)
        starts = [index * 1e-6 for index in range(len(pattern))]
        self.assertEqual(measure.period_pulses(time, data, 0.9, starts, 1e-6), [bool(x) for x in pattern])

    def test_rising_edge_only(self):
        time = np.linspace(0, 2e-6, 2001)
        high_then_low = np.where(time < 0.3e-6, 1.8, 0.0)
        self.assertEqual(measure.period_pulses(time, high_then_low, 0.9, [0.0, 1e-6], 1e-6), [False, False])
        low_then_high = 1.8 - high_then_low
        self.assertEqual(measure.period_pulses(time, low_then_high, 0.9, [0.0, 1e-6], 1e-6), [True, False])

    def test_crossing_interpolates(self):
        found = measure.crossings([0, 1, 2], [0, 1, 0], 0.25)
        self.assertAlmostEqual(found[0], 0.25)
        self.assertAlmostEqual(measure.crossings([0, 1, 2], [0, 1, 0], 0.25, rising=False)[0], 1.75)

    def test_periods_outside_run_fail(self):
        time, data = self.square([1, 1])
        with self.assertRaises(measure.MeasurementError):
            measure.period_pulses(time, data, 0.9, [0, 1e-6, 2e-6], 1e-6)

    def test_run_ending_on_the_last_period_counts(self):
        # ten periods as the benches place them, and the stop time as ngspice writes it (nine digits)
        first, quench = 250e-9 + 10 * 250e-9, 4 * 250e-9
        starts = [first + index * quench for index in range(10)]
        time = np.append(np.arange(0, 12.7e-6, 1e-9), float(f"{first + 10 * quench:.8e}"))
        self.assertGreater(starts[-1] + quench, time[-1])
        data = np.where((time >= starts[-1] + 0.1e-6) & (time < starts[-1] + 0.2e-6), 1.8, 0.0)
        self.assertEqual(measure.period_pulses(time, data, 0.9, starts, quench), [False] * 9 + [True])

    def test_run_one_step_short_fails(self):
        first, quench = 250e-9 + 10 * 250e-9, 4 * 250e-9
        starts = [first + index * quench for index in range(10)]
        time = np.arange(0, first + 10 * quench - 0.5e-9, 1e-9)
        with self.assertRaises(measure.MeasurementError):
            measure.period_pulses(time, np.zeros_like(time), 0.9, starts, quench)

    def test_manchester(self):
        one = [1] * 5 + [0] * 5
        zero = [0] * 5 + [1] * 5
        self.assertEqual(measure.manchester_bits(one + zero), [1, 0])
        self.assertEqual(measure.manchester_bits(zero + one), [0, 1])
        self.assertEqual(measure.manchester_bits([1, 1, 0, 1, 1, 0, 0, 1, 0, 0]), [1])
        self.assertEqual(measure.manchester_bits([1] * 10), [None])
        with self.assertRaises(measure.MeasurementError):
            measure.manchester_bits([1] * 9)

    def test_bit_errors(self):
        self.assertEqual(measure.bit_errors([1, 0], [1, 0]), 0)
        self.assertEqual(measure.bit_errors([1, 0], [0, 1]), 2)
        self.assertEqual(measure.bit_errors([1, 0], [1, None]), 1)
        self.assertEqual(measure.bit_errors([1, 0], [1]), 1)
        self.assertEqual(measure.bit_errors([1, 0], [1, 0, 1]), 1)

    def test_pattern(self):
        self.assertEqual(measure.parse_pattern("0110"), [0, 1, 1, 0])
        for bad in ("", "012", "1 0", None):
            with self.assertRaises(measure.MeasurementError):
                measure.parse_pattern(bad)


class Reading(unittest.TestCase):
    def test_table(self):
        table = ngspice.read_table(CASES / "wrdata_two.dat", ["a", "b"])
        self.assertEqual(list(table["x"]), [0.0, 1e-9, 2e-9])
        self.assertEqual(list(table["b"]), [3.0, 4.0, 5.0])

    def test_missing_file_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.read_table(CASES / "no_such_file.dat", ["a"])

    def test_garbled_file_fails(self):
        with self.assertRaises(ngspice.SimulationError):
            ngspice.read_table(CASES / "wrdata_garbled.dat", ["a", "b"])
        with self.assertRaises(ngspice.SimulationError):
            ngspice.read_table(CASES / "wrdata_two.dat", ["a"])

    def test_measures(self):
        log = "a1                  =  1.327518e-01 at=  5.960750e-07\nidd = -2.5e-03\nbad = failed\n"
        found = ngspice.measures(log)
        self.assertEqual(found, {"a1": 0.1327518, "idd": -2.5e-3})

    def test_error_lines(self):
        self.assertTrue(ngspice.ERROR.search("Error: measure  vtop  when(WHEN) : out of interval"))
        self.assertTrue(ngspice.ERROR.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertFalse(ngspice.ERROR.search("errors = 0"))


class Fixture(unittest.TestCase):
    def setUp(self):
        self.bench = rxbench.Bench.__new__(rxbench.Bench)
        self.bench.corner = rxbench.CORNERS["ss_cold"]

    def test_sources_replace_only_their_values(self):
        held = self.bench.analog_fixture(7, 20)
        moved = self.bench.analog_fixture(7, 20, sources={"vextinct": "pwl 0 1.62 1n 0", "vsig": "dc 0 ac 1"})
        self.assertIn("vextinct extinct 0 0\n", held)
        self.assertIn("vextinct extinct 0 pwl 0 1.62 1n 0\n", moved)
        self.assertIn("vsig rf_src 0 dc 0 ac 1\n", moved)
        # vextinct_b and the rest stay as they were
        self.assertEqual([line for line in held.splitlines() if not line.startswith(("vextinct ", "vsig "))],
                         [line for line in moved.splitlines() if not line.startswith(("vextinct ", "vsig "))])

    def test_unknown_source_fails(self):
        for name in ("vnone", "vextinct_", "extinct"):
            with self.assertRaises(ngspice.SimulationError):
                self.bench.analog_fixture(7, 20, sources={name: "0"})


if __name__ == "__main__":
    unittest.main()
