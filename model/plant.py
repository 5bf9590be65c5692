"""The plant of the regeneration loop: for every code of the tracking mode, the probability that a window
pulses from noise alone or with the carrier, given whether the window before it pulsed.

Code k carries the tail current I_base + I_unit k / 4. The tank's conductance G_ac(k), capacitance C(k)
and resonance f_0(k) come from .ac runs of the coarse codes (k = 4 gain) and are linear in tail current
between them. A window that follows an empty one and a window that follows a full regeneration may grow
at different rates, so each has its own conductance offset, measured by a transient of two windows at the
window runs' codes k_f:

    G_x(k) = G_ac(k) + dG_x(k),        dG_x(k_f) = -2 C(k_f) sigma_x(k_f) - G_ac(k_f),        x = empty, pulsed

where sigma_x(k_f) is the growth fitted at k_f, and dG_x is linear in k between the runs' codes and held
beyond them. Every other parameter (front end, noise, slicing level, filter, detector law, limiting) is
that of model/regen.py, and each code and condition is one regen.Receiver with sigma = -G_x(k) / 2C(k).
"""

import dataclasses
import functools
import json
import math
from pathlib import Path

import numpy as np

from . import blocks, regen

CODES = 256
# codes per coarse gain step: the fine legs carry a quarter and a half of the coarse unit
FINE_STEPS = 4
GAIN_CODES = CODES // FINE_STEPS
CONDITIONS = ("empty", "pulsed")
HALF_BIT = regen.PERIODS_PER_BIT // 2
# the first window of the run after an empty one must stay this far below the slicing level
EMPTY_WINDOW_SHARE = 0.3
# the second window runs are placed at the coarse code nearest this noise rate, inside the loop's band
SETTLED_RATE = 0.015


class PlantError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise PlantError(f"{name} must be a list of numbers")
    return values


@dataclasses.dataclass(frozen=True)
class Tank:
    """Resonance of the tank at each coarse gain code, from .ac."""
    conductance_s: tuple
    capacitance_f: tuple
    frequency_hz: tuple

    def __post_init__(self):
        for name in ("conductance_s", "capacitance_f", "frequency_hz"):
            values = _finite(name, getattr(self, name))
            if len(values) != GAIN_CODES:
                raise PlantError(f"{name} holds {len(values)} codes, not {GAIN_CODES}")
            object.__setattr__(self, name, tuple(float(value) for value in values))
        if min(self.capacitance_f) <= 0 or min(self.frequency_hz) <= 0:
            raise PlantError("the tank's capacitance and resonance must be positive")

    @classmethod
    def from_resonances(cls, found):
        """From measure.Resonance objects keyed by gain code 0 to 63."""
        if sorted(found) != list(range(GAIN_CODES)):
            raise PlantError(f"the .ac sweep must cover gain codes 0 to {GAIN_CODES - 1}")
        return cls(tuple(found[code].conductance_s for code in range(GAIN_CODES)),
                   tuple(found[code].capacitance_f for code in range(GAIN_CODES)),
                   tuple(found[code].frequency_hz for code in range(GAIN_CODES)))

    def at(self, code):
        """G, C and f_0 at an 8-bit code, linear in tail current; the three codes above gain 63 continue
        the last coarse step."""
        if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
            raise PlantError(f"{code!r} is not a code of 0 to {CODES - 1}")
        lower = min(code // FINE_STEPS, GAIN_CODES - 2)
        share = code / FINE_STEPS - lower
        return tuple(column[lower] + share * (column[lower + 1] - column[lower])
                     for column in (self.conductance_s, self.capacitance_f, self.frequency_hz))

    def log_gain(self, code, window_s):
        """Small-signal log gain over the window, -G W / 2C, as the drift rows take it."""
        conductance, capacitance, _ = self.at(code)
        return -conductance * window_s / (2 * capacitance)


@dataclasses.dataclass(frozen=True)
class Growth:
    """One window run: the growth rate and start of regeneration fitted at the run's code, and the pair's
    limiting."""
    rate: float
    start_s: float
    limiting: tuple

    def __post_init__(self):
        if not (math.isfinite(self.rate) and self.rate > 0 and math.isfinite(self.start_s) and self.start_s >= 0):
            raise PlantError(f"growth {self.rate!r} /s from {self.start_s!r} s is not a fit")
        object.__setattr__(self, "limiting", tuple(tuple(float(value) for value in pair) for pair in self.limiting))


@dataclasses.dataclass(frozen=True)
class Plant:
    tank: Tank
    # the window runs' codes, rising, and their growths after an empty and after a pulsed window
    fit_codes: tuple
    after_empty: tuple
    after_pulse: tuple
    transconductance_s: float
    noise_density: float
    slicing_level_v: float
    filter_s: float
    detector_law: float
    window_s: float = 250e-9
    carrier_hz: float = 433e6

    def __post_init__(self):
        codes = self.fit_codes
        if not (codes and all(isinstance(code, int) and 0 <= code < CODES for code in codes)
                and all(later > earlier for earlier, later in zip(codes, codes[1:]))):
            raise PlantError(f"the window runs' codes {codes!r} must be rising codes")
        for name in ("after_empty", "after_pulse"):
            growths = getattr(self, name)
            if len(growths) != len(codes) or not all(isinstance(growth, Growth) for growth in growths):
                raise PlantError(f"{name} needs one growth for each window run")
        for code in codes:
            if self.tank.at(code)[0] >= 0:
                raise PlantError(f"the tank does not regenerate at the window runs' code {code}")

    def growths(self, condition):
        if condition not in CONDITIONS:
            raise PlantError(f"unknown condition {condition!r}")
        return self.after_empty if condition == "empty" else self.after_pulse

    def growth(self, condition, code):
        """The window run nearest this code, whose start and limiting the code takes."""
        nearest = min(range(len(self.fit_codes)), key=lambda index: (abs(self.fit_codes[index] - code), index))
        return self.growths(condition)[nearest]

    def conductance_offset(self, condition, code):
        offsets = []
        for fitted, growth in zip(self.fit_codes, self.growths(condition)):
            conductance, capacitance, _ = self.tank.at(fitted)
            offsets.append(-2 * capacitance * growth.rate - conductance)
        return float(np.interp(code, self.fit_codes, offsets))

    @functools.lru_cache(maxsize=2 * CODES)
    def receiver(self, code, condition):
        """The window at this code after an empty or a pulsed window, or None where the tank does not
        regenerate."""
        conductance, capacitance, frequency = self.tank.at(code)
        conductance += self.conductance_offset(condition, code)
        if conductance >= 0:
            return None
        growth = self.growth(condition, code)
        return regen.Receiver(
            capacitance_f=capacitance, conductance_s=conductance, detuning_hz=self.carrier_hz - frequency,
            transconductance_s=self.transconductance_s, noise_density=self.noise_density,
            slicing_level_v=self.slicing_level_v, filter_s=self.filter_s, detector_law=self.detector_law,
            window_s=self.window_s, start_s=growth.start_s, limiting=growth.limiting)

    def noise_probability(self, code, condition):
        receiver = self.receiver(code, condition)
        return 0.0 if receiver is None else receiver.noise_pulse_probability

    def carrier_probability(self, code, condition, dbm):
        receiver = self.receiver(code, condition)
        return 0.0 if receiver is None else receiver.pulse_probability(dbm)

    def growth_rate(self, code, condition):
        conductance, capacitance, _ = self.tank.at(code)
        return -(conductance + self.conductance_offset(condition, code)) / (2 * capacitance)

    def log_gain(self, code):
        return self.tank.log_gain(code, self.window_s)

    def noise_rate(self, code):
        """Share of carrier-free windows that pulse in a long run at this code."""
        return stationary_rate(self.noise_probability(code, "empty"), self.noise_probability(code, "pulsed"))

    def probabilities(self, dbm=None):
        """The four tables of the loop harness, per code. Without a level the carrier's tables repeat the
        noise tables, for idle runs."""
        codes = range(CODES)
        noise = {condition: tuple(self.noise_probability(code, condition) for code in codes) for condition in CONDITIONS}
        if dbm is None:
            carrier = noise
        else:
            carrier = {condition: tuple(self.carrier_probability(code, condition, dbm) for code in codes)
                       for condition in CONDITIONS}
        return dict(noise_after_empty=noise["empty"], noise_after_pulse=noise["pulsed"],
                    carrier_after_empty=carrier["empty"], carrier_after_pulse=carrier["pulsed"])

    def bit_error_rate(self, code, dbm):
        """The model's own Manchester decision at this code, windows drawn as the plant draws them."""
        return manchester_error(self.carrier_probability(code, "empty", dbm), self.carrier_probability(code, "pulsed", dbm),
                                self.noise_probability(code, "empty"), self.noise_probability(code, "pulsed"))

    def code_at_rate(self, rate):
        """The code whose noise rate lies nearest `rate` in log."""
        if not (math.isfinite(rate) and 0 < rate < 1):
            raise PlantError(f"{rate!r} is not a pulse rate")
        rates = np.array([self.noise_rate(code) for code in range(CODES)])
        usable = np.nonzero(rates > 0)[0]
        if len(usable) == 0:
            raise PlantError("no code pulses from noise")
        return int(usable[np.argmin(np.abs(np.log(rates[usable]) - math.log(rate)))])

    # storage

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        values = json.loads(text)
        try:
            values["tank"] = Tank(**values["tank"])
            values["fit_codes"] = tuple(values["fit_codes"])
            values["after_empty"] = tuple(Growth(**growth) for growth in values["after_empty"])
            values["after_pulse"] = tuple(Growth(**growth) for growth in values["after_pulse"])
            return cls(**values)
        except (KeyError, TypeError) as error:
            raise PlantError(f"not a stored plant: {error}") from None


def stationary_rate(after_empty, after_pulse):
    """Pulse rate of a window chain in which each window pulses with after_empty or after_pulse according
    to the window before it: p = p_e / (1 + p_e - p_p)."""
    for name, value in (("after_empty", after_empty), ("after_pulse", after_pulse)):
        if not (math.isfinite(value) and 0 <= value <= 1):
            raise PlantError(f"{name} {value!r} is not a probability")
    if after_empty == 0:
        return 0.0
    return after_empty / (1 + after_empty - after_pulse)


def _half_bit(start, after_empty, after_pulse, windows=HALF_BIT):
    """Joint probability of the pulse count in `windows` windows and the state of the last one, from a
    start distribution over the state of the window before (empty, pulsed)."""
    joint = np.zeros((windows + 1, 2))
    joint[0] = start
    for _ in range(windows):
        following = np.zeros_like(joint)
        for state, probability in ((0, after_empty), (1, after_pulse)):
            following[1:, 1] += joint[:-1, state] * probability
            following[:, 0] += joint[:, state] * (1 - probability)
        joint = following
    return joint


def manchester_error(carrier_after_empty, carrier_after_pulse, noise_after_empty, noise_after_pulse,
                     half=HALF_BIT, passes=40):
    """Bit error rate of the Manchester decision (the larger pulse count of the two halves, a tie an
    error) on random bits, each window pulsing with a probability that depends on the window before.
    The state entering a bit is that which the bits before it leave, found by repeating the bit."""
    for value in (carrier_after_empty, carrier_after_pulse, noise_after_empty, noise_after_pulse):
        if not (math.isfinite(value) and 0 <= value <= 1):
            raise PlantError(f"{value!r} is not a probability")
    carrier = (carrier_after_empty, carrier_after_pulse)
    noise = (noise_after_empty, noise_after_pulse)
    units = np.eye(2)
    entering = np.array([1.0, 0.0])
    for _ in range(passes):
        error, leaving = 0.0, np.zeros(2)
        # bit 1 carries the first half, bit 0 the second
        for first, second, carried_first in ((carrier, noise, True), (noise, carrier, False)):
            opening = _half_bit(entering, *first, windows=half)
            for state in (0, 1):
                closing = _half_bit(units[state], *second, windows=half)
                counts_first, counts_second = opening[:, state], closing.sum(axis=1)
                carried, empty = (counts_first, counts_second) if carried_first else (counts_second, counts_first)
                if carried_first:
                    # P(noise count >= carrier count i) for each i
                    error += np.sum(carried * np.cumsum(empty[::-1])[::-1]) / 2
                else:
                    error += sum(empty[n] * carried[:n + 1].sum() for n in range(half + 1)) / 2
                leaving += opening[:, state].sum() * closing.sum(axis=0) / 2
        if np.allclose(leaving, entering, atol=1e-15, rtol=0):
            break
        entering = leaving
    return float(error)


def load(path):
    path = Path(path)
    if not path.exists():
        raise PlantError(f"{path} is missing")
    return Plant.from_json(path.read_text())


# fit

def window_growth(bench, tune, gain, linear, after):
    """Growth, start and limiting of the carrier's window at this gain code after an empty or a pulsed
    window. For an empty one the carrier starts in the extinction after the first window, which the
    extinction switch holds quiet, so the first window regenerates from nothing."""
    rxbench = blocks.rxbench
    label = f"window_{after}_{gain}"
    start = blocks.FIRST_WINDOW_S + rxbench.WINDOW_S + rxbench.CLOCK_S / 2 if after == "empty" else 0.0
    time, envelope = blocks.second_window(bench, tune, gain, carrier_from_s=start, label=label)
    if after == "empty":
        table = blocks.ngspice.read_table(bench.folder / f"{label}.dat", ["tank"])
        inside = (table["x"] >= blocks.FIRST_WINDOW_S) & (table["x"] <= blocks.FIRST_WINDOW_S + rxbench.WINDOW_S)
        largest = float(np.max(np.abs(table["tank"][inside])))
        if largest > EMPTY_WINDOW_SHARE * linear.slicing_level_v:
            raise PlantError(f"the empty window reached {largest:.3g} V at code {gain}")
    scale = linear.transconductance_s * regen.available_amplitude(blocks.WINDOW_DBM) / (2 * linear.capacitance_f)
    rate, begin = blocks.growth_fit(time, envelope, scale, linear.growth_rate, linear.detuning_hz)
    limiting = blocks.limiting_table(time, envelope, lambda elapsed: regen.linear_growth(scale, rate, linear.detuning_hz, elapsed), begin)
    return Growth(rate, begin, limiting)


def fit(bench, tune, gain, by_gain=None):
    """The plant at the bench's corner and temperature, with the tune code and the window runs' gain code
    given. by_gain is the .ac sweep of every gain code at this tune in the bench's folder, when there is
    one already."""
    rxbench, measure = blocks.rxbench, blocks.rxbench.measure
    if by_gain is None:
        by_gain = bench.admittances(list(range(GAIN_CODES)), "gain", tune)
    tank = Tank.from_resonances(by_gain)
    startup = measure.startup_code({code: found.conductance_s for code, found in by_gain.items()})
    noise_code = max(startup - 1, 0)
    density, _ = bench.input_noise(tune, noise_code)
    transfer = blocks.noise_transfer((bench.folder / "noise.log").read_text())
    admittance = blocks.admittance_at(blocks.ngspice.read_table(bench.folder / f"gain{noise_code}.dat", ["g", "b"]),
                                      rxbench.CARRIER_HZ)
    level, time_constant, law = blocks.chain(bench)

    def small_signal(code):
        resonance = by_gain[code]
        return regen.Receiver(
            capacitance_f=resonance.capacitance_f, conductance_s=resonance.conductance_s,
            detuning_hz=rxbench.CARRIER_HZ - resonance.frequency_hz, transconductance_s=transfer * abs(admittance),
            noise_density=density, slicing_level_v=level, filter_s=time_constant, detector_law=law,
            window_s=rxbench.WINDOW_S)

    def assemble(runs):
        codes = sorted(runs)
        return Plant(tank, tuple(FINE_STEPS * code for code in codes), tuple(runs[code]["empty"] for code in codes),
                     tuple(runs[code]["pulsed"] for code in codes), transfer * abs(admittance), density, level,
                     time_constant, law, rxbench.WINDOW_S, rxbench.CARRIER_HZ)

    # the offsets at the operating code place the second pair of runs where the loop will settle
    runs = {gain: {after: window_growth(bench, tune, gain, small_signal(gain), after) for after in CONDITIONS}}
    settled = min(round(assemble(runs).code_at_rate(SETTLED_RATE) / FINE_STEPS), GAIN_CODES - 1)
    if settled != gain:
        runs[settled] = {after: window_growth(bench, tune, settled, small_signal(settled), after) for after in CONDITIONS}
    return assemble(runs)
