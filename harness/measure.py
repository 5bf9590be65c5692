"""Measurements of the receiver: resonance, trim search, noise figure, pulse counting and bit decoding."""

import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# ngspice writes times with nine significant digits, so a run that stops exactly at the end of the last
# quench period can read up to this much short of it
TIME_ROUNDING_S = 1e-12


class MeasurementError(ValueError):
    pass


class TrimRangeError(MeasurementError):
    pass


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise MeasurementError("columns must be one-dimensional and of equal length")
    if len(arrays[0]) < 2:
        raise MeasurementError("too few points")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a value is not a number")
    return arrays


# resonance

@dataclasses.dataclass(frozen=True)
class Resonance:
    frequency_hz: float
    conductance_s: float
    capacitance_f: float

    def log_gain(self, window_s):
        """Growth of the envelope over a window, in nepers; negative while the tank loses energy."""
        return -self.conductance_s * window_s / (2 * self.capacitance_f)


def resonance(frequency, conductance, susceptance):
    """The parallel resonance of a tank from its differential admittance G + jB against frequency.

    It lies where B crosses zero going up. The capacitance is half the slope dB/domega there.
    """
    frequency, conductance, susceptance = _arrays(frequency, conductance, susceptance)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if len(rising) != 1:
        raise MeasurementError(f"the susceptance crosses zero going up {len(rising)} times, not once")
    k = rising[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    f_res = frequency[k] + share * (frequency[k + 1] - frequency[k])
    g_res = conductance[k] + share * (conductance[k + 1] - conductance[k])
    slope = (susceptance[k + 1] - susceptance[k]) / (2 * math.pi * (frequency[k + 1] - frequency[k]))
    return Resonance(float(f_res), float(g_res), float(slope / 2))


def sweep_span(start, stop, points, low, high):
    """The points of the linear sweep from start to stop that cover low to high, as the first and last
    frequency and their count. They lie on the whole sweep's own points, so that the narrow sweep gives
    the same values where both run."""
    if points < 2 or not start < stop:
        raise MeasurementError(f"a sweep of {points} points from {start:g} to {stop:g} has no step")
    if not (math.isfinite(low) and math.isfinite(high)) or low > high:
        raise MeasurementError(f"{low:g} to {high:g} is no span")
    if high < start or low > stop:
        raise MeasurementError(f"{low:g} to {high:g} lies outside the sweep from {start:g} to {stop:g}")
    step = (stop - start) / (points - 1)
    first = max(0, math.floor((low - start) / step + 1e-9))
    last = min(points - 1, math.ceil((high - start) / step - 1e-9))
    return start + first * step, start + last * step, last - first + 1


# trims

def tune_code(frequencies, target_hz=433e6):
    """The tuning code whose resonance lies nearest the target, and its error in percent.

    frequencies maps each code to its resonance. The frequency must fall as the code rises. A target
    outside the range gives the end code and its full error, so that the miss is measured.
    """
    if not frequencies:
        raise MeasurementError("no tuning code was measured")
    codes = sorted(frequencies)
    values = [frequencies[code] for code in codes]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise MeasurementError("a resonance is not a positive number")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise MeasurementError("the resonance does not fall with every tuning code")
    best = min(codes, key=lambda code: (abs(frequencies[code] - target_hz), code))
    return best, 100 * (frequencies[best] - target_hz) / target_hz


def startup_code(conductances):
    """The lowest regeneration code whose tank conductance at resonance is negative.

    conductances maps each code to the net conductance. It must fall as the code rises.
    """
    if not conductances:
        raise MeasurementError("no regeneration code was measured")
    codes = sorted(conductances)
    values = [conductances[code] for code in codes]
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("a conductance is not a number")
    if any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise MeasurementError("the conductance does not fall with every regeneration code")
    for code, value in zip(codes, values):
        if value < 0:
            return code
    raise TrimRangeError(f"no regeneration code up to {codes[-1]} overcomes the tank loss")


def operating_code(startup, offset, top=63):
    """The start-up code plus the datasheet offset. Past the top code it fails, never clips."""
    if offset < 0 or startup < 0:
        raise MeasurementError("start-up code and offset must not be negative")
    code = startup + offset
    if code > top:
        raise TrimRangeError(f"the operating code {startup} + {offset} = {code} would pass the top code {top}")
    return code


def nearest_code(value):
    """Rounds halves up, as the datasheet's formula does, not to the even code."""
    if not math.isfinite(value) or value < 0:
        raise MeasurementError(f"{value} is not a code")
    return int(math.floor(value + 0.5))


def first_high_code(is_high, low, high, first=()):
    """The first code in low..high at which is_high(code) holds, for a test that is false below some code
    and true from it on. The codes of `first` are tried in their order while they lie inside what is left
    of the bracket, then the rest is bisected.

    The ends are only tried when the search ends on them: a search that ends on low must see low - 1
    false, and one that ends on high must see high true, or the code lies outside the bracket and it
    fails. Returns the code and the codes tried with their results, in the order tried.
    """
    if low < 1 or high < low:
        raise MeasurementError(f"the bracket {low} to {high} is empty or starts below code 1")
    tried = {}

    def test(code):
        if code not in tried:
            tried[code] = bool(is_high(code))
        return tried[code]

    below, above = low - 1, high
    for code in first:
        if below < code < above:
            if test(code):
                above = code
            else:
                below = code
    while above - below > 1:
        middle = (below + above) // 2
        if test(middle):
            above = middle
        else:
            below = middle
    if above == high and not test(high):
        raise TrimRangeError(f"no code up to {high} is high")
    if above == low and test(low - 1):
        raise TrimRangeError(f"code {low - 1}, below the bracket, is already high")
    return above, list(tried.items())


# envelope margins against the slicing level

def envelope(time, signal, period_s):
    """Peak of |signal| over the last period_s at each sample: a causal peak detector with no droop
    within one period."""
    time, signal = _arrays(time, signal)
    if np.any(np.diff(time) < 0) or period_s <= 0:
        raise MeasurementError("time must not fall and the period must be positive")
    magnitude = np.abs(signal)
    found = np.empty_like(magnitude)
    first = np.searchsorted(time, time - period_s, side="left")
    for index in range(len(time)):
        found[index] = magnitude[first[index]:index + 1].max()
    return found


def _window_envelopes(time, signal, starts, window_s, period_s):
    if len(starts) == 0:
        raise MeasurementError("no window to measure")
    time, signal = _arrays(time, signal)
    if starts[0] < time[0] or starts[-1] + window_s > time[-1]:
        raise MeasurementError("the windows reach outside the simulated time")
    keep = np.zeros(len(time), dtype=bool)
    for start in starts:
        keep |= (time >= start - period_s) & (time <= start + window_s)
    peaks = np.zeros(len(time))
    peaks[keep] = envelope(time[keep], signal[keep], period_s)
    for start in starts:
        inside = (time >= start) & (time <= start + window_s)
        if inside.sum() < 2:
            raise MeasurementError(f"the window at {start:.4g} s holds fewer than two samples")
        yield start, time[inside], peaks[inside]


def noise_margins(time, signal, starts, window_s, level, period_s):
    """For each window, ln(level / the largest envelope in it), in nepers: how far the noise-only
    envelope stays below the slicing level. Negative where it reaches the level."""
    if not level > 0:
        raise MeasurementError("the slicing level must be positive")
    margins = []
    for _, _, peaks in _window_envelopes(time, signal, starts, window_s, period_s):
        largest = peaks.max()
        if largest <= 0:
            raise MeasurementError("the envelope is zero in a window")
        margins.append(math.log(level / largest))
    return margins


def carrier_margins(time, signal, starts, window_s, level, period_s, approach=0.5):
    """For each window, how early the carrier's envelope reaches the slicing level, in nepers: its own
    growth rate over the last approach nepers below the level, times the time left to the window's end.
    Where it never reaches the level it is ln(largest envelope / level), negative."""
    if not level > 0 or not approach > 0:
        raise MeasurementError("the slicing level and the approach must be positive")
    margins = []
    for start, times, peaks in _window_envelopes(time, signal, starts, window_s, period_s):
        end = start + window_s
        if peaks.max() < level:
            margins.append(math.log(peaks.max() / level) if peaks.max() > 0 else -math.inf)
            continue
        lower = level * math.exp(-approach)
        reach = crossings(times, peaks, level)[0] if peaks[0] < level else start
        before = crossings(times, peaks, lower)
        before = before[before <= reach]
        if peaks[0] >= lower or len(before) == 0 or reach - before[-1] < period_s:
            raise MeasurementError(f"the envelope of the window at {start:.4g} s reaches the level without growing to it")
        before = before[-1]
        rate = approach / (reach - before)
        margins.append(rate * (end - reach))
    return margins


# noise

def noise_figure_db(total_output, source_output, temperature_c):
    """Noise figure from .noise output densities (V^2/Hz), referred to a 290 K source.

    source_output is the part of the output noise that the source resistor gives at the bench's own
    temperature; it is scaled to 290 K before the ratio is taken.
    """
    total_output, source_output = float(total_output), float(source_output)
    if not (math.isfinite(total_output) and math.isfinite(source_output)) or source_output <= 0 or total_output <= 0:
        raise MeasurementError("noise densities must be positive numbers")
    if total_output < source_output:
        raise MeasurementError("the total noise is less than the source's own")
    kelvin = temperature_c + 273.15
    source_290 = source_output * T0 / kelvin
    return 10 * math.log10((total_output - source_output + source_290) / source_290)


def noise_step_sigma(density, step_s, frequency_hz, interpolated=True):
    """Standard deviation of a random source with one sample per step, whose one-sided density at
    frequency_hz equals density (V/sqrt(Hz)). Held samples have a density of 2 sigma^2 step sinc^2(f step);
    linear interpolation between them squares the sinc once more."""
    if not (density > 0 and step_s > 0 and frequency_hz >= 0):
        raise MeasurementError("density, step and frequency must be positive")
    shape = np.sinc(frequency_hz * step_s) ** (2 if interpolated else 1)
    return density / math.sqrt(2 * step_s) / shape


def trapezoidal_frequency(frequency_hz, step_s):
    """Frequency of a source that a circuit integrated by the trapezoidal rule at a fixed step answers as a
    real circuit answers frequency_hz. The rule maps an analog frequency w to (2 / h) atan(w h / 2), so at
    0.1 ns a 433 MHz tank rings 0.6% low while its sources are sampled exactly."""
    if not (frequency_hz > 0 and step_s > 0):
        raise MeasurementError("frequency and step must be positive")
    return math.atan(math.pi * frequency_hz * step_s) / (math.pi * step_s)


def available_power_amplitude(dbm, source_ohms=50.0):
    """Open-circuit peak amplitude of a source whose available power is dbm."""
    watts = 1e-3 * 10 ** (dbm / 10)
    return 2 * math.sqrt(2 * source_ohms * watts)


# pulses and bits

def crossings(time, signal, threshold, rising=True):
    """Times at which the signal crosses the threshold, going up (or down), by linear interpolation."""
    time, signal = _arrays(time, signal)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not fall")
    above = signal >= threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0] if rising else np.nonzero(above[:-1] & ~above[1:])[0]
    share = (threshold - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def period_pulses(time, data, threshold, starts, period_s):
    """For each quench period starting at one of starts, whether data rose through the threshold in it."""
    time, data = _arrays(time, data)
    if len(starts) == 0:
        raise MeasurementError("no quench period to count")
    if starts[0] < time[0] - TIME_ROUNDING_S or starts[-1] + period_s > time[-1] + TIME_ROUNDING_S:
        raise MeasurementError("the quench periods reach outside the simulated time")
    edges = crossings(time, data, threshold)
    return [bool(np.any((edges >= start) & (edges < start + period_s))) for start in starts]


def manchester_bits(pulses, periods_per_bit=10):
    """Decode Manchester bits from per-period pulse flags: 1 is carrier in the first half-bit.

    A bit whose halves hold equal counts is undecided and comes back as None.
    """
    if periods_per_bit < 2 or periods_per_bit % 2:
        raise MeasurementError("a bit needs an even number of quench periods")
    if len(pulses) % periods_per_bit:
        raise MeasurementError(f"{len(pulses)} periods do not make whole bits of {periods_per_bit}")
    half = periods_per_bit // 2
    bits = []
    for start in range(0, len(pulses), periods_per_bit):
        first = sum(pulses[start:start + half])
        second = sum(pulses[start + half:start + periods_per_bit])
        bits.append(1 if first > second else 0 if second > first else None)
    return bits


def bit_errors(sent, received):
    """Bits that differ, are undecided or are missing."""
    errors = sum(1 for index, bit in enumerate(sent) if index >= len(received) or received[index] != bit)
    return errors + max(0, len(received) - len(sent))


def parse_pattern(text):
    if not text or any(character not in "01" for character in text):
        raise MeasurementError(f"the pattern {text!r} must be a string of 0 and 1")
    return [int(character) for character in text]


def twenty_eighty_bits(pulses, periods_per_bit=10):
    """Decode bits of the 20/80 variant from per-period pulse flags: 1 is carrier in the first 80% of the
    bit, 0 in the last 20%. A bit is 1 when at least 3 of periods 1 to 6 pulse, as rx_decode decides."""
    if periods_per_bit != 10:
        raise MeasurementError("the 20/80 decision is defined for ten quench periods a bit")
    if len(pulses) % periods_per_bit:
        raise MeasurementError(f"{len(pulses)} periods do not make whole bits of {periods_per_bit}")
    return [int(sum(pulses[start + 1:start + 7]) >= 3) for start in range(0, len(pulses), periods_per_bit)]


def carrier_flags(bits, coding, periods_per_bit=10):
    """Carrier on or off in each quench period for a bit pattern, in Manchester or the 20/80 variant."""
    if coding == "manchester":
        half = periods_per_bit // 2
        return [flag for bit in bits for flag in ([1] * half + [0] * half if bit else [0] * half + [1] * half)]
    if coding == "20/80":
        long = periods_per_bit * 8 // 10
        return [flag for bit in bits for flag in ([1] * long + [0] * (periods_per_bit - long) if bit
                                                    else [0] * long + [1] * (periods_per_bit - long))]
    raise MeasurementError(f"unknown coding {coding!r}")


def chip_bits(time, bit, bit_valid, threshold, first_window_s, bit_s, ready_s):
    """Bits decided on chip: bit sampled at each rising edge of bit_valid, assigned to the bit whose last
    capture closed at most one bit period earlier. Bit k's last capture closes ready_s after the start of
    its first window, first_window_s + k bit_s. Returns {bit index: value}; two decisions for one bit, or
    one before the first bit could close, are errors of the decoder and raise."""
    time, bit, bit_valid = _arrays(time, bit, bit_valid)
    decided = {}
    for edge in crossings(time, bit_valid, threshold):
        # the bit's level 1 ns after bit_valid rose, so that it is read while bit_valid is high
        value = float(np.interp(edge + 1e-9, time, bit))
        index = int(np.floor((edge - first_window_s - ready_s) / bit_s))
        if index < 0:
            raise MeasurementError(f"bit_valid rose at {edge * 1e6:.3f} us, before any bit could be decided")
        if index in decided:
            raise MeasurementError(f"two decisions for bit {index}, the second at {edge * 1e6:.3f} us")
        decided[index] = int(value >= threshold)
    return decided


def payload_errors(sent, decided, first):
    """Payload bits (sent[first:]) that the chip decided wrongly or not at all."""
    if not 0 <= first <= len(sent):
        raise MeasurementError(f"the payload cannot start at bit {first} of {len(sent)}")
    return sum(1 for index in range(first, len(sent)) if decided.get(index) != sent[index])
