"""packet: a packet from enable, preamble and payload, decoded on chip by rx_decode and, for comparison,
from the data pulses by the decision rule alone."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, rxbench  # noqa: E402

PREAMBLE = {"manchester": [1, 0], "20/80": [1, 1]}
CODING_PIN = {"manchester": 0, "20/80": 1}

# The last window of a bit is captured until the end of the first extinction clock, 0.5 us after it
# opens, so a bit cannot be decided before then. rx_decode takes its flags one window behind the newest
# and decides a Manchester bit in the period of the next bit's first window, a 20/80 bit in that of its
# second (which confirms a 0), so the run goes on for that many quench periods after the packet.
READY_S = (rxbench.PERIODS_PER_BIT - 1) * rxbench.QUENCH_S + 2 * rxbench.CLOCK_S
TRAILING_PERIODS = {"manchester": 1, "20/80": 2}

# CPU time grows with the packet's length: four bits (43.75 us with the trailing period) took 623 CPU s at
# tt with the trim searches, about 140 s a bit more. Five bits keep one run under 15 CPU minutes, so make
# typ refuses a longer packet before simulating.
MAX_BITS = 5

# labels of the printed packet, in one column
LABEL_WIDTH = 17


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pattern", default="01", help="payload bits, after the preamble")
    parser.add_argument("--dbm", type=float, default=None, help="carrier level; default SIGNOFF_PIN_DBM, else -70")
    parser.add_argument("--coding", choices=sorted(CODING_PIN), default="manchester")
    parser.add_argument("--name", default="packet")
    parser.add_argument("--corner", default=None, help="tt, ss_cold or ff_hot when run outside signoff")
    parser.add_argument("--check", action="store_true", help="check the arguments and simulate nothing")
    options = parser.parse_args()
    try:
        payload = measure.parse_pattern(options.pattern)
    except measure.MeasurementError as error:
        parser.error(str(error))
    sent = PREAMBLE[options.coding] + payload
    if len(sent) > MAX_BITS:
        parser.error(f"{len(sent)} bits with the preamble are more than the {MAX_BITS} that one transient may take")
    dbm = options.dbm if options.dbm is not None else rxbench.pin_dbm(-70.0)
    if not np.isfinite(dbm):
        parser.error(f"the carrier level {dbm} is not a number")
    if options.check:
        return 0

    corner = rxbench.CORNERS[options.corner] if options.corner else None
    bench = rxbench.Bench(options.name, corner)
    trims = bench.operating_trims()
    operating = trims.operating()
    density, _ = bench.input_noise(trims.tune, trims.noise_code)
    figures, locked = on_chip(bench, trims.tune, operating, sent, options.coding, dbm, density)
    rxbench.report(**figures, tune_code=trims.tune, gain_code=operating)
    if not locked:
        print("locked never rose: lock_bits has no value", file=sys.stderr)
        return 1


def bit_lines(sent, preamble, from_pulses, on_chip):
    """The bits sent, decided from the pulses and decided on chip, each with its preamble apart, then the
    payload as sent and as decided on chip on lines of their own. A bit not decided is a ?."""
    if not 0 <= preamble <= len(sent):
        raise measure.MeasurementError(f"a preamble of {preamble} bits does not fit {len(sent)} bits sent")
    for name, bits, undecided in (("sent", sent, False), ("pulses", from_pulses, True), ("on chip", on_chip, True)):
        if len(bits) != len(sent):
            raise measure.MeasurementError(f"{len(bits)} bits {name} for {len(sent)} sent")
        if any(not (bit is None and undecided) and bit not in (0, 1) for bit in bits):
            raise measure.MeasurementError(f"the bits {name} hold a value other than 0 and 1: {list(bits)}")

    def text(bits):
        return "".join("?" if bit is None else str(int(bit)) for bit in bits)

    def parts(bits):
        return f"{text(bits[:preamble])}|{text(bits[preamble:])}"

    return [f"{'sent':<{LABEL_WIDTH}}{parts(sent)}  (preamble|payload)",
            f"{'pulses':<{LABEL_WIDTH}}{parts(from_pulses)}  (the decision rule on the data pulses)",
            f"{'on chip':<{LABEL_WIDTH}}{parts(on_chip)}  (rx_decode; ? for no bit)",
            f"{'payload sent':<{LABEL_WIDTH}}{text(sent[preamble:])}",
            f"{'payload on chip':<{LABEL_WIDTH}}{text(on_chip[preamble:])}"]


def on_chip(bench, tune, gain, sent, coding, dbm, density, track_en=0):
    """The packet sent from enable at dbm, the bits decided on chip and from the data pulses, printed, and
    the figures of the run; also whether locked rose."""
    carrier = measure.carrier_flags(sent, coding)
    trailing = TRAILING_PERIODS[coding]
    result = rxbench.run_transient(bench, tune, gain, len(carrier) + trailing, carrier + [0] * trailing,
                                   dbm, density, coding=CODING_PIN[coding], track_en=track_en)

    pulses = result.pulses()[:len(carrier)]
    decide = measure.manchester_bits if coding == "manchester" else measure.twenty_eighty_bits
    from_pulses = decide(pulses)
    threshold = result.vdd / 2
    bit_s = rxbench.PERIODS_PER_BIT * rxbench.QUENCH_S
    decided = measure.chip_bits(result.time, result.bit, result.bit_valid, threshold, rxbench.FIRST_WINDOW_S,
                                bit_s, READY_S)
    locks = measure.crossings(result.time, result.locked, threshold)

    preamble = len(PREAMBLE[coding])
    on_chip_bits = [decided.get(index) for index in range(len(sent))]
    mode = "tracking" if track_en else "calibrated"
    flags = "".join("|" if flag else "." for flag in pulses)
    split = preamble * rxbench.PERIODS_PER_BIT
    lines = [f"{'coding':<{LABEL_WIDTH}}{coding}, {dbm:g} dBm at {bench.corner.name}, {mode} mode from gain code {gain}",
             *bit_lines(sent, preamble, from_pulses, on_chip_bits),
             f"{'windows':<{LABEL_WIDTH}}{flags[:split]} {flags[split:]}"]
    print("\n".join(lines), file=sys.stderr)

    figures = dict(payload_errors=measure.payload_errors(sent, decided, preamble),
                   pulse_bit_errors=measure.bit_errors(sent, from_pulses),
                   wrong_pulses=sum(1 for flag, on in zip(pulses, carrier) if flag and not on),
                   missed_pulses=sum(1 for flag, on in zip(pulses, carrier) if on and not flag))
    if len(locks):
        figures["lock_bits"] = (locks[0] - rxbench.FIRST_WINDOW_S) / bit_s
    return figures, bool(len(locks))


if __name__ == "__main__":
    sys.exit(main())
