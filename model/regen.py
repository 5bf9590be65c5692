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

    def __post_init__(self):
        _positive(capacitance_f=self.capacitance_f, transconductance_s=self.transconductance_s,
                  noise_density=self.noise_density, slicing_level_v=self.slicing_level_v,
                  detector_law=self.detector_law, window_s=self.window_s)
        if not math.isfinite(self.detuning_hz):
            raise ModelError("the detuning must be a number")
        if not (math.isfinite(self.filter_s) and self.filter_s >= 0):
            raise ModelError("the filter time constant must not be negative")
        if not self.conductance_s < 0:
            raise ModelError(f"the net conductance {self.conductance_s:.3g} S does not regenerate")

    # growth

    @property
    def growth_rate(self):
        """sigma = -G / 2C, in 1/s."""
        return -self.conductance_s / (2 * self.capacitance_f)

    @property
    def log_gain(self):
        return self.growth_rate * self.window_s

    @property
    def filter_lag_nat(self):
        """The detector's output grows as A^k at k sigma, and a first-order filter of time constant tau
        passes an exponential 1 + k sigma tau times smaller, so the tank must stand ln(1 + k sigma tau) / k
        higher than the static slicing level when the window closes."""
        k = self.detector_law
        return math.log1p(k * self.growth_rate * self.filter_s) / k

    @property
    def seed_threshold_v(self):
        """The seed that grows to the slicing level, filter lag included, by the window's end."""
        return self.slicing_level_v * math.exp(self.filter_lag_nat - self.log_gain)

    # seeds

    def carrier_seed(self, dbm):
        """Magnitude of the carrier's seed at the window's end, referred back to the window's start:
        Gm V / 2C times |1 - exp(-(sigma - j dw) W)| / |sigma - j dw|."""
        rate = complex(self.growth_rate, -2 * math.pi * self.detuning_hz)
        share = abs((1 - np.exp(-rate * self.window_s)) / rate)
        return self.transconductance_s * available_amplitude(dbm) / (2 * self.capacitance_f) * share

    @property
    def noise_seed(self):
        """Standard deviation of each quadrature of the noise seed: the current density Gm e_n, white over
        the regenerative bandwidth, gives S / 4C^2 times (1 - exp(-2 sigma W)) / 2 sigma."""
        sigma = self.growth_rate
        density = (self.transconductance_s * self.noise_density) ** 2
        return math.sqrt(density / (4 * self.capacitance_f ** 2) * -math.expm1(-2 * sigma * self.window_s) / (2 * sigma))

    def envelope_v(self, dbm):
        """Carrier envelope at the window's end with no noise, before any limiting."""
        return self.carrier_seed(dbm) * math.exp(self.log_gain)

    def carrier_margin_nat(self, dbm):
        """ln of the carrier's end-of-window envelope over the slicing level, with no noise and no lag: the
        growth rate times the time left after the level is reached, as benches/mds.py measures it."""
        return math.log(self.envelope_v(dbm) / self.slicing_level_v)

    # pulse probabilities

    def pulse_probability(self, dbm):
        """Probability of a pulse in one window with the carrier (Rice)."""
        return rice_tail(self.carrier_seed(dbm) / self.noise_seed, self.seed_threshold_v / self.noise_seed)

    @property
    def noise_pulse_probability(self):
        """Probability of a pulse in one window with noise alone (Rayleigh)."""
        return rayleigh_tail(self.seed_threshold_v / self.noise_seed)

    def bit_error_rate(self, dbm):
        return manchester_error(self.pulse_probability(dbm), self.noise_pulse_probability, PERIODS_PER_BIT // 2)

    def mds_dbm(self, low=-120.0, high=-20.0):
        """Lowest input power at which all of WINDOWS_COUNTED windows pulse and none of them pulses from
        noise alone, each with probability RUN_PROBABILITY."""
        quiet = (1 - self.noise_pulse_probability) ** WINDOWS_COUNTED
        if quiet < RUN_PROBABILITY:
            raise ModelError(f"noise alone pulses in {WINDOWS_COUNTED} windows with probability {1 - quiet:.3g}")
        return mds_search(lambda dbm: self.pulse_probability(dbm) ** WINDOWS_COUNTED, RUN_PROBABILITY, low, high)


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
