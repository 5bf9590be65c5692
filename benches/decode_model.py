"""decode_model: rx_logic on Verilator decoding pulse streams drawn from the model fitted at this corner,
against the model's own decision, in Manchester and in the 20/80 variant. In CI the model bench runs the
same search on its own fit (benches/model_mds.py); this script runs it by hand."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from harness import bitstream, logic_sim, measure, rxbench  # noqa: E402

from model import blocks, regen  # noqa: E402

TARGET = 1e-3
PAYLOAD_BITS = 100_000
SEED = 4330
# dB above the model's level for 1e-3. The model's rate falls about a decade every 0.3 dB there, so the
# decoder's crossing is bracketed by the fine steps.
OFFSETS = {"manchester": (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0), "20/80": (0.0, 1.0, 2.0, 3.0)}
# Manchester levels added, in this order, while the decoder's curve does not cross 1e-3
HIGHER = (4.0, 5.0, 6.0)
LOWER = (-0.5, -1.0)
LABELS = {"manchester": "manchester", "20/80": "twenty_eighty"}
# rx_decode decides a bit on its median-filtered flags, which run one window behind, so bit_valid
# comes in the period of the window after the bit's last
DECISION_DELAY = 1
HARNESS = ROOT / "testbench" / "rx_logic_stream.sv"
TOP = "rx_logic_stream"
WORKERS = 2


@dataclasses.dataclass
class Point:
    coding: str
    offset: float
    dbm: float
    carrier_probability: float
    model_rate: float
    count: bitstream.Count


def offset_label(offset):
    text = f"{abs(offset):g}".replace(".", "p")
    return f"{'minus' if offset < 0 else 'plus'}{text}_db"


def build(folder):
    """The Verilator model of rx_logic in its harness, from this tree's RTL."""
    for path in logic_sim.LOGIC_RTL + [HARNESS]:
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return logic_sim.verilator_binary(folder, HARNESS, TOP, logic_sim.LOGIC_RTL)


def run_point(binary, folder, receiver, coding, offset, dbm):
    carrier = receiver.pulse_probability(dbm)
    noise = receiver.noise_pulse_probability
    # the same seed at every level of a coding, so that a higher level pulses wherever a lower one did
    stream = bitstream.draw_stream(coding, carrier, noise, PAYLOAD_BITS, (SEED, bitstream.CODINGS[coding].pin))
    name = f"{LABELS[coding]}_{offset_label(offset)}"
    flags, bits, log = (folder / f"{name}.{suffix}" for suffix in ("flags", "bits", "log"))
    bitstream.write_flags(flags, stream.flags)
    with open(log, "w") as output:
        done = subprocess.run([str(binary), f"+flags={flags}", f"+bits={bits}", f"+coding={bitstream.CODINGS[coding].pin}"],
                              stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    if done.returncode != 0:
        raise measure.MeasurementError(f"the harness failed with {done.returncode} on {name}; see {log}")
    windows, decided = bitstream.read_decoded(bits, stream.windows)
    count = bitstream.align(stream, windows, decided, DECISION_DELAY)
    model = receiver.bit_error_rate(dbm) if coding == "manchester" else receiver.twenty_eighty_error_rate(dbm)
    return Point(coding, offset, dbm, carrier, model, count)


def crossing_side(points):
    """'above' while every level's rate is at least the target, 'below' while none is, else None."""
    rates = [point.count.rate for point in points]
    if min(rates) >= TARGET:
        return "above"
    if max(rates) < TARGET:
        return "below"
    return None


def load_receiver(path):
    values = json.loads(Path(path).read_text())
    fields = {field.name for field in dataclasses.fields(regen.Receiver)}
    return regen.Receiver(**{name: value for name, value in values.items() if name in fields})


def table(points):
    lines = [f"{'coding':<11} {'offset':>6} {'level':>8} {'P_c':>8} {'model BER':>10} {'decoder BER':>11} "
             f"{'errors':>7} {'bits':>7} {'lost':>5} {'outside':>7} {'delay':>5}"]
    for point in points:
        count = point.count
        lines.append(f"{point.coding:<11} {point.offset:>6.2f} {point.dbm:>8.2f} {point.carrier_probability:>8.4f} "
                     f"{point.model_rate:>10.3g} {count.rate:>11.3g} {count.errors:>7d} {count.bits:>7d} "
                     f"{count.lost_packets:>5d} {count.outside:>7d} {count.delay:>5.1f}")
    return "\n".join(lines)


def decoder_level(receiver, folder):
    """The decoder's level for TARGET against the model's own, from rx_logic on Verilator in folder. Returns
    the figures and, when the search did not find the level or bit_valid came at another time, the reason."""
    binary = build(folder)
    model_level = regen.mds_search(lambda dbm: 1 - receiver.bit_error_rate(dbm), 1 - TARGET, -120.0, -20.0)

    points = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        def run(pairs):
            runs = {pair: pool.submit(run_point, binary, folder, receiver, *pair, model_level + pair[1]) for pair in pairs}
            for pair, future in runs.items():
                points[pair] = future.result()

        run([(coding, offset) for coding, offsets in OFFSETS.items() for offset in offsets])
        for extra, side in ((HIGHER, "above"), (LOWER, "below")):
            for offset in extra:
                manchester = [point for (coding, _), point in sorted(points.items()) if coding == "manchester"]
                if crossing_side(manchester) != side:
                    break
                run([("manchester", offset)])

    ordered = sorted(points.values(), key=lambda point: (point.coding != "manchester", point.offset))
    print(table(ordered), file=sys.stderr)
    manchester = [point for point in ordered if point.coding == "manchester"]
    try:
        level = bitstream.crossing_level([point.dbm for point in manchester], [point.count.rate for point in manchester],
                                         [point.count.bits for point in manchester], TARGET)
    except measure.MeasurementError as error:
        level = None
        failure = f"the decoder's level for {TARGET:g} was not found: {error}"

    # The slots are placed for DECISION_DELAY. A decoder that decides at another time fails here, rather than
    # being counted against bits that it did not decide.
    delays = [point.count.delay for point in ordered if math.isfinite(point.count.delay)]
    if not delays:
        return {}, "no payload bit was decided once"
    figures = dict(model_ber_level_dbm=model_level, noise_pulse_probability=receiver.noise_pulse_probability,
                   decision_delay_windows=statistics.median(delays))
    if level is not None:
        figures |= dict(decoder_ber_level_dbm=level, decoder_level_excess_db=level - model_level)
    for point in ordered:
        name = f"{LABELS[point.coding]}_{offset_label(point.offset)}"
        figures |= {f"decoder_ber_{name}": point.count.rate, f"model_ber_{name}": point.model_rate,
                    f"bits_{name}": point.count.bits, f"errors_{name}": point.count.errors,
                    f"lost_packets_{name}": point.count.lost_packets, f"pulse_probability_{name}": point.carrier_probability}
    if max(abs(delay - DECISION_DELAY) for delay in delays) > 1:
        return figures, f"bit_valid comes {min(delays):g} to {max(delays):g} windows after the bit, not {DECISION_DELAY}"
    if level is None:
        return figures, failure
    return figures, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--receiver", type=Path, help="a fit written by benches/model_mds.py --fit --write, "
                        "in place of fitting again (runs by hand)")
    options = parser.parse_args()

    bench = rxbench.Bench("decode_model")
    figures = {}
    if options.receiver:
        receiver = load_receiver(options.receiver)
    else:
        fit = blocks.fit(bench, bench.operating_trims())
        receiver = fit.receiver
        figures |= fit.figures()
    found, failure = decoder_level(receiver, bench.folder / "logic")
    figures |= found
    if figures:
        rxbench.report(**figures)
    if failure:
        print(failure, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
