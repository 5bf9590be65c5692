"""Super-regenerative detection in one quench window: envelope growth, carrier and noise seeds, pulse
probabilities, Manchester bit errors and the minimum detectable signal.

The envelope follows the slowly varying phasor equation of a parallel tank with a net conductance G < 0,

    2 C dA/dt = |G| A + I(t),

so that it grows at sigma = |G| / 2C from the seed that the antenna current I leaves in it. The treatment
is that of "Frequency-Domain Analysis of Super-Regenerative Amplifiers" (Bohorquez, Chandrakasan,
Dawson, IEEE Transactions on Microwave Theory and Techniques, 2009), sections II and III, with a
sensitivity function that is a plain exponential because the quench is a step.
"""

import dataclasses
import functools
import math

import numpy as np


class ModelError(ValueError):
    pass


# the receiver's framing
PERIODS_PER_BIT = 10
WINDOWS_COUNTED = 20

# "a pulse in each of 20 windows" is read as: all 20 windows pulse with probability at least one half,
# the median of a 20-window run; likewise no noise pulse in 20 windows with probability at least one half
RUN_PROBABILITY = 0.5


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise ModelError(f"{name} must be a positive number, not {value!r}")


def available_amplitude(dbm, source_ohms=50.0):
    """Open-circuit peak voltage of a source whose available power is dbm."""
    return 2 * math.sqrt(2 * source_ohms * 1e-3 * 10 ** (dbm / 10))


@dataclasses.dataclass(frozen=True)
class Receiver:
    capacitance_f: float
    conductance_s: float
    detuning_hz: float
    transconductance_s: float
    noise_density: float
    slicing_level_v: float
    filter_s: float
    detector_law: float
    window_s: float = 250e-9
    start_s: float = 0.0
    # pairs of linear-equivalent and actual tank amplitude, both rising; empty for a linear pair
    limiting: tuple = ()

    def __post_init__(self):
        _positive(capacitance_f=self.capacitance_f, transconductance_s=self.transconductance_s,
                  noise_density=self.noise_density, slicing_level_v=self.slicing_level_v,
                  detector_law=self.detector_law, window_s=self.window_s)
        if not math.isfinite(self.detuning_hz):
            raise ModelError("the detuning must be a number")
        if not (math.isfinite(self.filter_s) and self.filter_s >= 0):
            raise ModelError("the filter time constant must not be negative")
        if not (math.isfinite(self.start_s) and 0 <= self.start_s < self.window_s / 2):
            raise ModelError(f"the start of regeneration {self.start_s!r} s must lie in the window's first half")
        if not self.conductance_s < 0:
            raise ModelError(f"the net conductance {self.conductance_s:.3g} S does not regenerate")
        object.__setattr__(self, "limiting", tuple(tuple(float(value) for value in pair) for pair in self.limiting))
        if self.limiting:
            linear, actual = np.array(self.limiting).T
            if len(linear) < 2 or np.any(np.diff(linear) <= 0) or np.any(np.diff(actual) < 0) or np.any(actual <= 0):
                raise ModelError("the limiting table must rise in both columns and stay positive")

    # growth

    @property
    def growth_rate(self):
        """sigma = -G / 2C, in 1/s."""
        return -self.conductance_s / (2 * self.capacitance_f)

    @property
    def regeneration_s(self):
        """The window less the delay before the extinction switch lets the tank grow."""
        return self.window_s - self.start_s

    @property
    def log_gain(self):
        return self.growth_rate * self.regeneration_s

    def limited(self, linear):
        """Tank amplitude for a linear-equivalent amplitude: the pair's limiting, measured on the block."""
        linear = np.asarray(linear, dtype=float)
        if not self.limiting:
            return linear
        table = np.array(self.limiting)
        inside = np.interp(np.log(np.maximum(linear, 1e-30)), np.log(table[:, 0]), np.log(table[:, 1]))
        # below the table the pair is linear
        return np.where(linear < table[0, 0], linear * table[0, 1] / table[0, 0], np.exp(inside))

    def _linear(self, elapsed):
        return linear_growth(1.0, self.growth_rate, self.detuning_hz, elapsed)

    def detected(self, seed):
        """The filtered detector output at the window's end, in the units of A^k, for a seed of this
        magnitude: the limited envelope seed exp(sigma t), raised to the detector's law k and passed
        through the first-order filter."""
        elapsed = np.linspace(0.0, self.regeneration_s, 2001)
        power = self.limited(seed * np.exp(self.growth_rate * elapsed)) ** self.detector_law
        if self.filter_s == 0:
            return float(power[-1])
        weight = np.exp(-(elapsed[-1] - elapsed) / self.filter_s) / self.filter_s
        return float(np.trapezoid(power * weight, elapsed))

    @functools.cached_property
    def seed_threshold_v(self):
        """The seed whose envelope, limited, detected and filtered, reaches the slicing level at the
        window's end, by bisection on its logarithm."""
        target = self.slicing_level_v ** self.detector_law
        low, high = math.log(1e-12), math.log(10 * self.slicing_level_v)
        if self.detected(math.exp(high)) < target:
            raise ModelError("the limited envelope never reaches the slicing level")
        while high - low > 1e-6:
            middle = (low + high) / 2
            if self.detected(math.exp(middle)) >= target:
                high = middle
            else:
                low = middle
        return math.exp(high)

    @property
    def filter_lag_nat(self):
        """For a linear pair: the detector's output grows as A^k at k sigma, and a first-order filter
        passes an exponential 1 + k sigma tau times smaller, so the tank must stand ln(1 + k sigma tau) / k
        higher than the static slicing level when the window closes."""
        k = self.detector_law
        return math.log1p(k * self.growth_rate * self.filter_s) / k

    @property
    def decision_excess_nat(self):
        """How far the linear-equivalent envelope must exceed the slicing level at the window's end: the
        filter's lag and the pair's limiting together."""
        return math.log(self.seed_threshold_v / self.slicing_level_v) + self.log_gain

    # seeds

    def carrier_seed(self, dbm):
        """Magnitude of the carrier's seed at the window's end, referred back to the start of regeneration:
        Gm V / 2C times |1 - exp(-(sigma - j dw) W)| / |sigma - j dw|."""
        return self.transconductance_s * available_amplitude(dbm) / (2 * self.capacitance_f) * float(
            self._linear(self.regeneration_s)) * math.exp(-self.log_gain)

    @property
    def noise_seed(self):
        """Standard deviation of each quadrature of the noise seed: the current density Gm e_n, white over
        the regenerative bandwidth, gives S / 4C^2 times (1 - exp(-2 sigma W)) / 2 sigma."""
        sigma = self.growth_rate
        density = (self.transconductance_s * self.noise_density) ** 2
        return math.sqrt(density / (4 * self.capacitance_f ** 2) * -math.expm1(-2 * sigma * self.regeneration_s) / (2 * sigma))

    def envelope(self, dbm, elapsed):
        """The carrier's tank envelope with no noise, `elapsed` after the start of regeneration."""
        scale = self.transconductance_s * available_amplitude(dbm) / (2 * self.capacitance_f)
        return self.limited(scale * self._linear(np.asarray(elapsed, dtype=float)))

    def carrier_margin_nat(self, dbm, approach=0.5):
        """The carrier's margin as benches/mds.py measures it on the tank with no noise: the envelope's own
        growth rate over the last `approach` nepers below the slicing level, times the time left to the
        window's end. Negative (ln of the largest envelope over the level) where it never gets there."""
        elapsed = np.linspace(0.0, self.regeneration_s, 5001)
        trace = self.envelope(dbm, elapsed)
        if trace[-1] < self.slicing_level_v:
            return math.log(trace[-1] / self.slicing_level_v)
        reach = np.interp(self.slicing_level_v, trace, elapsed)
        before = np.interp(self.slicing_level_v * math.exp(-approach), trace, elapsed)
        return approach / (reach - before) * (self.regeneration_s - reach)

    def noise_margin_nat(self):
        """ln of the slicing level over the largest noise-only envelope of WINDOWS_COUNTED windows, as
        benches/mds.py measures it on the tank, for the median run: the largest of the Rayleigh seeds is
        exceeded in a run with probability RUN_PROBABILITY."""
        largest = self.noise_seed * math.sqrt(-2 * math.log(1 - RUN_PROBABILITY ** (1 / WINDOWS_COUNTED)))
        return math.log(self.slicing_level_v / float(self.limited(largest * math.exp(self.log_gain))))

    # pulse probabilities

    def pulse_probability(self, dbm):
        """Probability of a pulse in one window with carrier (Rice)."""
        return rice_tail(self.carrier_seed(dbm) / self.noise_seed, self.seed_threshold_v / self.noise_seed)

    @property
    def noise_pulse_probability(self):
        """Probability of a pulse in one window with noise alone (Rayleigh)."""
        return rayleigh_tail(self.seed_threshold_v / self.noise_seed)

    def bit_error_rate(self, dbm):
        return manchester_error(self.pulse_probability(dbm), self.noise_pulse_probability, PERIODS_PER_BIT // 2)

    def twenty_eighty_error_rate(self, dbm):
        return twenty_eighty_error(self.pulse_probability(dbm), self.noise_pulse_probability)

    def mds_dbm(self, low=-120.0, high=-20.0):
        """Lowest input power at which all of WINDOWS_COUNTED windows pulse and none of them pulses from
        noise alone, each with probability RUN_PROBABILITY."""
        quiet = (1 - self.noise_pulse_probability) ** WINDOWS_COUNTED
        if quiet < RUN_PROBABILITY:
            raise ModelError(f"noise alone pulses in {WINDOWS_COUNTED} windows with probability {1 - quiet:.3g}")
        return mds_search(lambda dbm: self.pulse_probability(dbm) ** WINDOWS_COUNTED, RUN_PROBABILITY, low, high)


def linear_growth(scale, rate, detuning_hz, elapsed):
    """Envelope of a linear tank driven from zero by a carrier detuned by detuning_hz, `elapsed` after the
    start of regeneration: scale |exp((sigma - j dw) t) - 1| / |sigma - j dw|, with scale = Gm V / 2C."""
    pole = complex(rate, -2 * math.pi * detuning_hz)
    elapsed = np.maximum(np.asarray(elapsed, dtype=float), 0.0)
    return scale * np.abs(np.expm1(pole * elapsed)) / abs(pole)


# distributions

def _bessel_i0_scaled(z):
    """exp(-z) I0(z) for z >= 0, by NumPy's I0 where it cannot overflow and the asymptotic series above."""
    z = np.asarray(z, dtype=float)
    small = z < 500
    result = np.empty_like(z)
    result[small] = np.i0(z[small]) * np.exp(-z[small])
    large = z[~small]
    result[~small] = (1 + 1 / (8 * large) + 9 / (128 * large ** 2) + 225 / (3072 * large ** 3)) / np.sqrt(2 * np.pi * large)
    return result


_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(24)


def _rice_density_integral(a, lower, upper):
    """Integral from lower to upper of the Rice density x exp(-(x^2 + a^2)/2) I0(a x), on unit panels."""
    if upper <= lower:
        return 0.0
    panels = max(1, int(math.ceil((upper - lower) / 0.5)))
    edges = np.linspace(lower, upper, panels + 1)
    middle = (edges[1:] + edges[:-1])[:, None] / 2
    half = (edges[1:] - edges[:-1])[:, None] / 2
    x = middle + half * _NODES[None, :]
    density = x * np.exp(-(x - a) ** 2 / 2) * _bessel_i0_scaled(a * x)
    return float(np.sum(half * _WEIGHTS[None, :] * density))


def rice_tail(a, b):
    """Marcum Q1(a, b): probability that a Rice variable of normalised mean a exceeds b."""
    if not (math.isfinite(a) and math.isfinite(b)) or a < 0 or b < 0:
        raise ModelError(f"Rice arguments must be numbers at least zero, not {a!r}, {b!r}")
    top = max(a, b) + 40.0
    inside = _rice_density_integral(a, 0.0, b)
    # the smaller side is integrated, so that a tail near zero or near one keeps its digits
    if inside < 0.5:
        return min(1.0, max(0.0, 1.0 - inside))
    return min(1.0, max(0.0, _rice_density_integral(a, b, top)))


def rayleigh_tail(b):
    if not math.isfinite(b) or b < 0:
        raise ModelError(f"the Rayleigh argument must be a number at least zero, not {b!r}")
    return math.exp(-b * b / 2)


def manchester_error(carrier, noise, half):
    """A bit is carried in one half-bit of `half` windows and not in the other, and is decided by the
    larger pulse count; a tie is an error. carrier and noise are the pulse probabilities of one window."""
    for name, value in (("carrier", carrier), ("noise", noise)):
        if not (math.isfinite(value) and 0 <= value <= 1):
            raise ModelError(f"the {name} probability {value!r} is not a probability")
    if half < 1:
        raise ModelError("a half-bit needs at least one window")
    counts = np.arange(half + 1)
    binomial = np.array([math.comb(half, k) for k in counts], dtype=float)
    with_carrier = binomial * carrier ** counts * (1 - carrier) ** (half - counts)
    with_noise = binomial * noise ** counts * (1 - noise) ** (half - counts)
    at_least = np.cumsum(with_noise[::-1])[::-1]
    return float(np.sum(with_carrier * at_least))


def twenty_eighty_error(carrier, noise, counted=6, needed=3):
    """A 1 is carried in the first 80% of the bit and a 0 in the last 20%, and a bit is decided 1 when at
    least `needed` of the `counted` windows inside the first 80% (windows 1 to 6) pulse. The two values
    are equally likely. carrier and noise are the pulse probabilities of one window."""
    for name, value in (("carrier", carrier), ("noise", noise)):
        if not (math.isfinite(value) and 0 <= value <= 1):
            raise ModelError(f"the {name} probability {value!r} is not a probability")
    if not 1 <= needed <= counted:
        raise ModelError(f"{needed} of {counted} windows is not a decision")

    def at_least(probability):
        return sum(math.comb(counted, k) * probability ** k * (1 - probability) ** (counted - k) for k in range(needed, counted + 1))

    return ((1 - at_least(carrier)) + at_least(noise)) / 2


def mds_search(probability, target, low, high, resolution_db=0.01):
    """Lowest level in low..high at which a rising probability(level) reaches target, by bisection."""
    if not 0 < target < 1 or not high > low:
        raise ModelError("the target must lie between 0 and 1 and the range must rise")
    bottom, top = probability(low), probability(high)
    if bottom >= target:
        raise ModelError(f"the probability is already {bottom:.3g} at {low} dBm")
    if top < target:
        raise ModelError(f"the probability reaches only {top:.3g} at {high} dBm")
    while high - low > resolution_db:
        middle = (low + high) / 2
        if probability(middle) >= target:
            high = middle
        else:
            low = middle
    return high
