"""decode and typ: a Manchester pattern from enable, ten quench periods a bit, decoded by comparing the
pulse counts of each half-bit."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, rxbench, wake_edges  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", default="10")
    parser.add_argument("--dbm", type=float, default=-60.0)
    parser.add_argument("--name", default="decode")
    parser.add_argument("--corner", default=None, help="tt, ss_cold or ff_hot when run outside signoff")
    options = parser.parse_args()
    try:
        sent = measure.parse_pattern(options.pattern)
    except measure.MeasurementError as error:
        parser.error(str(error))
    corner = rxbench.CORNERS[options.corner] if options.corner else None
    bench = rxbench.Bench(options.name, corner)
    trims = bench.operating_trims()
    operating = trims.operating()
    density, _ = bench.input_noise(trims.tune, max(trims.startup - 1, 0))
    carrier = measure.carrier_flags(sent, "manchester", rxbench.PERIODS_PER_BIT)
    result = rxbench.run_transient(bench, trims.tune, operating, len(carrier), carrier, options.dbm, density)
    pulses = result.pulses()
    received = measure.manchester_bits(pulses)
    print("sent      " + "".join(map(str, sent)), file=sys.stderr)
    print("recovered " + "".join("?" if bit is None else str(bit) for bit in received), file=sys.stderr)
    print("pulses    " + "".join("|" if flag else "." for flag in pulses), file=sys.stderr)
    edges = measure.crossings(result.time, result.data, result.vdd / 2)
    early = wake_edges.wake_edges(result.time, result.data, result.vdd / 2, rxbench.ENABLE_S, result.windows[0])
    correct = [edge for edge in edges for index, start in enumerate(result.windows)
               if start <= edge < start + rxbench.QUENCH_S and carrier[index]]
    first = (correct[0] - rxbench.ENABLE_S) * 1e6 if correct else float("nan")
    figures = dict(bit_errors=measure.bit_errors(sent, received), pulses=sum(pulses), wrong_pulses=sum(
        1 for flag, on in zip(pulses, carrier) if flag and not on), missed_pulses=sum(
        1 for flag, on in zip(pulses, carrier) if on and not flag), wake_edges=early, tune_code=trims.tune, gain_code=operating)
    if np.isfinite(first):
        figures["first_pulse_us"] = first
    rxbench.report(**figures)
    if not np.isfinite(first):
        print("no correct pulse: first_pulse_us has no value", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
