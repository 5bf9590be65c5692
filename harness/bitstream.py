"""Pulse streams of packets drawn from the model's pulse probabilities, the decoder's bits aligned with the
bits sent by window index, and the level at which a bit error rate curve crosses its target."""

import dataclasses
import math
from pathlib import Path

import numpy as np

from .measure import MeasurementError

PERIODS_PER_BIT = 10
PAYLOAD_BITS = 64
# a gap longer than the three bits after which the decoder drops a lock without edges
IDLE_WINDOWS = (50, 150)
TAIL_WINDOWS = 50
RATE_ERROR = 0.01


@dataclasses.dataclass(frozen=True)
class Coding:
    pin: int
    # share of the bit that a 1 carries from its start; a 0 carries the rest
    carrier_share: float
    preamble: tuple


CODINGS = {
    "manchester": Coding(0, 0.5, (1, 0, 1, 0)),
    "20/80": Coding(1, 0.8, (1, 1, 1, 1)),
}


@dataclasses.dataclass
class Stream:
    coding: str
    carrier: np.ndarray
    flags: np.ndarray
    # payload bits, the index of each one's last window and its packet
    bits: np.ndarray
    ends: np.ndarray
    packets: np.ndarray

    @property
    def windows(self):
        return len(self.flags)


def _probability(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and 0 <= value <= 1):
        raise MeasurementError(f"the {name} pulse probability {value!r} is not a probability")


def draw_stream(coding, carrier_probability, noise_probability, payload_bits, seed):
    """Packets of a preamble and PAYLOAD_BITS random bits after random idle gaps, until at least
    payload_bits are sent. Each packet starts at a random phase of the quench and alternates between a
    transmitter 1% slow and 1% fast. Window n samples the transmitter at its middle, time n in quench
    periods, and pulses with the carrier or noise probability, independently of every other window."""
    if coding not in CODINGS:
        raise MeasurementError(f"unknown coding {coding!r}")
    _probability("carrier", carrier_probability)
    _probability("noise", noise_probability)
    if not (isinstance(payload_bits, int) and payload_bits > 0):
        raise MeasurementError(f"{payload_bits!r} payload bits is not a positive count")
    scheme = CODINGS[coding]
    rng = np.random.default_rng(seed)

    on_windows, bits, ends, packets = [], [], [], []
    cursor = 0.0
    for packet in range(math.ceil(payload_bits / PAYLOAD_BITS)):
        start = cursor + rng.integers(IDLE_WINDOWS[0], IDLE_WINDOWS[1] + 1) + rng.random()
        period = PERIODS_PER_BIT / (1 + (RATE_ERROR if packet % 2 else -RATE_ERROR))
        payload = rng.integers(0, 2, PAYLOAD_BITS)
        sent = np.concatenate([scheme.preamble, payload])
        stop = start + len(sent) * period
        windows = np.arange(math.ceil(start), math.ceil(stop))
        position = (windows - start) / period
        index = np.floor(position).astype(int)
        carried = (position - index < scheme.carrier_share) == (sent[index] == 1)
        on_windows.append(windows[carried])
        bit_ends = np.ceil(start + (np.arange(len(sent)) + 1) * period).astype(int) - 1
        bits.append(payload)
        ends.append(bit_ends[len(scheme.preamble):])
        packets.append(np.full(PAYLOAD_BITS, packet))
        cursor = stop

    carrier = np.zeros(math.ceil(cursor) + TAIL_WINDOWS, dtype=bool)
    carrier[np.concatenate(on_windows)] = True
    flags = rng.random(len(carrier)) < np.where(carrier, carrier_probability, noise_probability)
    return Stream(coding, carrier, flags, np.concatenate(bits), np.concatenate(ends), np.concatenate(packets))


def write_flags(path, flags):
    """One character a window, 0 or 1, on one line."""
    Path(path).write_bytes((np.asarray(flags, dtype=np.uint8) + ord("0")).tobytes() + b"\n")


def read_decoded(path, windows):
    """The harness's output: a line 'window bit' for each bit_valid, then 'windows N', which must equal
    the windows of the stream. Returns the window indexes and the bits."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing: the harness wrote no bits")
    lines = path.read_text().splitlines()
    if not lines or lines[-1] != f"windows {windows}":
        last = lines[-1] if lines else "nothing"
        raise MeasurementError(f"{path} ends with {last!r}, not 'windows {windows}'")
    found, decided = [], []
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        if len(fields) != 2 or not all(field.lstrip("-").isdigit() for field in fields):
            raise MeasurementError(f"{path} line {number} is not 'window bit': {line!r}")
        window, value = int(fields[0]), int(fields[1])
        if value not in (0, 1) or not -1 <= window < windows or (found and window < found[-1]):
            raise MeasurementError(f"{path} line {number} has bit {value} at window {window}")
        found.append(window)
        decided.append(value)
    return np.array(found, dtype=int), np.array(decided, dtype=int)


@dataclasses.dataclass
class Count:
    bits: int
    # payload bits with no decision, with more than one, and with one wrong decision
    missing: int
    repeated: int
    wrong: int
    lost_packets: int
    # decisions in no payload bit's slot (idle, preamble)
    outside: int
    # median of decision window less the bit's last window, over the slots with one decision
    delay: float

    @property
    def errors(self):
        return self.missing + self.repeated + self.wrong

    @property
    def rate(self):
        return self.errors / self.bits


def align(stream, windows, decided, delay):
    """Each payload bit owns a slot of window indexes about its last window plus delay, bounded halfway to
    its neighbours in the packet and half a bit out at the packet's ends. The bit is right when exactly
    one decision falls in its slot and equals it; a missing, doubled or slipped decision is an error."""
    windows, decided = np.asarray(windows, dtype=int), np.asarray(decided, dtype=int)
    if windows.shape != decided.shape or windows.ndim != 1:
        raise MeasurementError("the decisions need one window index each")
    ends = stream.ends
    same = stream.packets[1:] == stream.packets[:-1]
    middle = (ends[:-1] + ends[1:] + 1) // 2
    half = PERIODS_PER_BIT // 2
    lower = np.concatenate([[ends[0] - half], np.where(same, middle, ends[1:] - half)]) + delay
    upper = np.concatenate([np.where(same, middle, ends[:-1] + half + 1), [ends[-1] + half + 1]]) + delay

    slot = np.searchsorted(lower, windows, side="right") - 1
    inside = (slot >= 0) & (windows < upper[np.maximum(slot, 0)])
    counts = np.bincount(slot[inside], minlength=len(ends))
    single = counts == 1
    value = np.zeros(len(ends), dtype=int)
    value[slot[inside]] = decided[inside]
    offsets = windows[inside] - ends[slot[inside]]
    lone = single[slot[inside]]
    lost = sum(1 for packet in np.unique(stream.packets) if not counts[stream.packets == packet].any())
    return Count(bits=len(ends), missing=int(np.sum(counts == 0)), repeated=int(np.sum(counts > 1)),
                 wrong=int(np.sum(single & (value != stream.bits))), lost_packets=lost,
                 outside=int(np.sum(~inside)), delay=float(np.median(offsets[lone])) if lone.any() else math.nan)


def crossing_level(levels, rates, bits, target=1e-3):
    """The level at which the error rate falls through target for the last time, interpolated in log rate
    against level between the two points about that crossing. A rate of zero is taken as one error in
    its bits, the most it can be, so the crossing is never placed too low."""
    levels, rates, bits = (np.asarray(column, dtype=float) for column in (levels, rates, bits))
    if levels.ndim != 1 or len(levels) < 2 or levels.shape != rates.shape or levels.shape != bits.shape:
        raise MeasurementError("the curve needs at least two levels with one rate and one count each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(rates)) and np.all(np.isfinite(bits))):
        raise MeasurementError("the curve holds a value that is not a number")
    if np.any(rates < 0) or np.any(rates > 1) or np.any(bits < 1):
        raise MeasurementError("a rate lies outside 0 to 1 or a count is empty")
    if not 0 < target < 1:
        raise MeasurementError(f"the target {target!r} is not a rate")
    order = np.argsort(levels)
    levels, rates, bits = levels[order], rates[order], bits[order]
    if np.any(np.diff(levels) == 0):
        raise MeasurementError("a level appears twice")
    above = np.nonzero(rates >= target)[0]
    if len(above) == 0:
        raise MeasurementError(f"the rate stays below {target:g} from {levels[0]:g} up")
    last = above[-1]
    if last == len(levels) - 1:
        raise MeasurementError(f"the rate is still {rates[-1]:.3g} at {levels[-1]:g}")
    below = max(rates[last + 1], 1 / bits[last + 1])
    if below >= target:
        raise MeasurementError(f"{bits[last + 1]:g} bits at {levels[last + 1]:g} cannot show a rate below {target:g}")
    low, high = np.log10(rates[last]), np.log10(below)
    share = (low - math.log10(target)) / (low - high)
    return float(levels[last] + share * (levels[last + 1] - levels[last]))
