"""The regeneration loop of rx_logic on Verilator against a plant that gives each window's pulse probability
by code, conditioned on the previous window's outcome, with packets of either coding on the channel."""

import dataclasses
import math
import subprocess
from pathlib import Path

import numpy as np

from . import bitstream, logic_sim

CODES = 256
HARNESS = logic_sim.ROOT / "testbench" / "rx_logic_loop.sv"
TOP = "rx_logic_loop"
# rx_decode decides a bit in the window after the bit's last (decode_model.DECISION_DELAY)
DECISION_DELAY = 1
# idle windows left after the last packet, so that its decisions and the lock's end fall inside the run
TAIL_WINDOWS = 60
PREAMBLES = {0: (1, 0), 1: (1, 1)}


class HarnessError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Plant:
    noise_after_empty: tuple
    noise_after_pulse: tuple
    carrier_after_empty: tuple
    carrier_after_pulse: tuple

    @classmethod
    def constant(cls, noise, carrier=1.0):
        return cls(*(((noise,) * CODES,) * 2), *(((carrier,) * CODES,) * 2))

    def rows(self):
        """The table as 256 rows of four probabilities; raises ValueError on a garbled table."""
        columns = [getattr(self, field.name) for field in dataclasses.fields(self)]
        for field, column in zip(dataclasses.fields(self), columns):
            if len(column) != CODES:
                raise ValueError(f"{field.name} has {len(column)} rows, not {CODES}")
            for code, value in enumerate(column):
                if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and 0 <= value <= 1):
                    raise ValueError(f"{field.name}[{code}] = {value!r} is not a probability")
        return list(zip(*columns))


@dataclasses.dataclass(frozen=True)
class Traffic:
    coding: int = 0
    preamble_bits: int = 4
    payload_bits: int = 64
    gap_windows: tuple = (40, 200)
    rate_offset: float = 0.01


@dataclasses.dataclass
class Run:
    start_code: int
    final_code: int
    updates: list
    idle_windows: int
    idle_pulses: int
    counted_windows: int
    counted_pulses: int
    clipped_windows: int
    packets: int
    acquired_packets: int
    bits: int
    bit_errors: int


@dataclasses.dataclass
class Timeline:
    carrier: np.ndarray
    # windows inside a packet, from its first window to its last
    inside: np.ndarray
    bits: np.ndarray
    ends: np.ndarray
    packets: np.ndarray


def timeline(traffic, windows, seed):
    """Packets after gaps drawn uniformly, each at a random phase against the windows, at a bit rate off by
    rate_offset with the sign alternating, until the next would not end TAIL_WINDOWS before the run does.
    Window n samples the transmitter at its middle, as bitstream.draw_stream does."""
    carrier = np.zeros(windows, dtype=bool)
    inside = np.zeros(windows, dtype=bool)
    bits, ends, packets = [], [], []
    if traffic is None:
        return Timeline(carrier, inside, np.zeros(0, int), np.zeros(0, int), np.zeros(0, int))
    if traffic.coding not in PREAMBLES:
        raise ValueError(f"coding {traffic.coding!r} is neither 0 nor 1")
    if traffic.preamble_bits < 2 or traffic.payload_bits < 1:
        raise ValueError("a packet needs a preamble of at least 2 bits and a payload")
    low, high = traffic.gap_windows
    if not 0 <= low <= high:
        raise ValueError(f"gap of {traffic.gap_windows} windows")
    share = 0.8 if traffic.coding else 0.5
    preamble = np.resize(PREAMBLES[traffic.coding], traffic.preamble_bits)
    rng = np.random.default_rng((seed, 1))
    cursor = 0.0
    packet = 0
    while True:
        start = cursor + rng.integers(low, high + 1) + rng.random()
        period = bitstream.PERIODS_PER_BIT / (1 + (traffic.rate_offset if packet % 2 else -traffic.rate_offset))
        payload = rng.integers(0, 2, traffic.payload_bits)
        sent = np.concatenate([preamble, payload])
        stop = start + len(sent) * period
        if math.ceil(stop) + TAIL_WINDOWS > windows:
            break
        span = np.arange(math.ceil(start), math.ceil(stop))
        position = (span - start) / period
        index = np.floor(position).astype(int)
        carrier[span[(position - index < share) == (sent[index] == 1)]] = True
        inside[span] = True
        bit_ends = np.ceil(start + (np.arange(len(sent)) + 1) * period).astype(int) - 1
        bits.append(payload)
        ends.append(bit_ends[traffic.preamble_bits:])
        packets.append(np.full(traffic.payload_bits, packet))
        cursor = stop
        packet += 1
    if not packets:
        return Timeline(carrier, inside, np.zeros(0, int), np.zeros(0, int), np.zeros(0, int))
    return Timeline(carrier, inside, np.concatenate(bits), np.concatenate(ends), np.concatenate(packets))


def build(folder):
    """The harness and rx_logic of this tree on Verilator; returns the binary."""
    for path in logic_sim.LOGIC_RTL + [HARNESS]:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
    folder = Path(folder).absolute()
    folder.mkdir(parents=True, exist_ok=True)
    return logic_sim.verilator_binary(folder, HARNESS, TOP, logic_sim.LOGIC_RTL)


def parse(text, windows):
    """The harness's output as (start, final, updates, decisions, pulses, counted, clipped)."""
    lines = text.splitlines()
    if not lines or lines[-1] != f"windows {windows}":
        raise HarnessError(f"the output ends with {lines[-1] if lines else 'nothing'!r}, not 'windows {windows}'")
    start = final = counted = clipped = None
    updates, decisions, chunks = [], [], []
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        try:
            if fields[0] == "start" and len(fields) == 2 and start is None:
                start = int(fields[1])
            elif fields[0] == "code" and len(fields) == 3:
                updates.append((int(fields[1]), int(fields[2])))
            elif fields[0] == "bit" and len(fields) == 3 and fields[2] in ("0", "1"):
                decisions.append((int(fields[1]), int(fields[2])))
            elif fields[0] == "final" and len(fields) == 2 and final is None:
                final = int(fields[1])
            elif fields[0] == "pulses" and len(fields) == 2 and set(fields[1]) <= {"0", "1"}:
                chunks.append(fields[1])
            elif fields[0] == "counted" and len(fields) == 3 and counted is None:
                counted = (int(fields[1]), int(fields[2]))
            elif fields[0] == "clipped" and len(fields) == 2 and clipped is None:
                clipped = int(fields[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise HarnessError(f"line {number} is not understood: {line!r}") from None
    if None in (start, final, counted, clipped):
        raise HarnessError("the output lacks its start, final, counted or clipped line")
    pulses = np.frombuffer("".join(chunks).encode(), dtype=np.uint8) == ord("1")
    if len(pulses) != windows:
        raise HarnessError(f"{len(pulses)} pulse flags for {windows} windows")
    codes = [start] + [code for _, code in updates]
    if not all(0 <= code < CODES for code in codes + [final]) or codes[-1] != final:
        raise HarnessError(f"codes {codes[:3]}... end at {codes[-1]}, and the final code is {final}")
    if any(later[0] < earlier[0] for earlier, later in zip(updates, updates[1:])):
        raise HarnessError("the updates are out of order")
    return start, final, updates, decisions, pulses, counted, clipped


def run(binary, folder, plant, *, gain, windows, seed, track_en=1, traffic=None):
    """One wake-up of `windows` windows from the code {gain, 00}; returns a Run."""
    binary, folder = Path(binary), Path(folder).absolute()
    if not binary.is_file():
        raise FileNotFoundError(f"{binary} is missing")
    if not (isinstance(gain, int) and 0 <= gain < 64):
        raise ValueError(f"gain {gain!r} is not a 6-bit code")
    if not (isinstance(windows, int) and windows > 0):
        raise ValueError(f"{windows!r} windows")
    rows = plant.rows()
    line = timeline(traffic, windows, seed)
    folder.mkdir(parents=True, exist_ok=True)
    plant_path, carrier_path, out_path, log_path = (folder / name for name in
                                                    ("plant.txt", "carrier.txt", "loop.txt", "loop.log"))
    plant_path.write_text("".join(" ".join(f"{value!r}" for value in row) + "\n" for row in rows))
    bitstream.write_flags(carrier_path, line.carrier)
    out_path.unlink(missing_ok=True)
    coding = traffic.coding if traffic else 0
    with open(log_path, "w") as log:
        done = subprocess.run([str(binary), f"+plant={plant_path}", f"+carrier={carrier_path}", f"+out={out_path}",
                               f"+windows={windows}", f"+gain={gain}", f"+track_en={int(track_en)}",
                               f"+coding={coding}", f"+seed={seed}"],
                              stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise HarnessError(f"the harness failed with {done.returncode}; see {log_path}")
    if not out_path.exists():
        raise HarnessError(f"the harness wrote no {out_path}")
    start, final, updates, decisions, pulses, counted, clipped = parse(out_path.read_text(), windows)

    idle = ~line.inside
    packets = len(np.unique(line.packets))
    acquired, errors = 0, 0
    if packets:
        stream = bitstream.Stream(f"coding {coding}", line.carrier, pulses, line.bits, line.ends, line.packets)
        found = np.array([window for window, _ in decisions], dtype=int)
        values = np.array([value for _, value in decisions], dtype=int)
        count = bitstream.align(stream, found, values, DECISION_DELAY)
        acquired, errors = packets - count.lost_packets, count.errors
    return Run(start_code=start, final_code=final, updates=updates, idle_windows=int(idle.sum()),
               idle_pulses=int(pulses[idle].sum()), counted_windows=counted[0], counted_pulses=counted[1],
               clipped_windows=clipped, packets=packets, acquired_packets=acquired, bits=len(line.bits),
               bit_errors=errors)
