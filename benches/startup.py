"""startup: regeneration codes from the small-signal tank conductance, the calibrated start-up code, the
critical tail current, and the settled amplitude at the operating code with the window held open."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, ngspice, rxbench  # noqa: E402


def tail_currents(bench, tune, codes):
    """The tail current at each code, as the supply current drawn with the quench released less that with the
    tail off. The extracted core keeps no device names to probe, and the other blocks draw the same in both."""
    vdd = bench.corner.vdd
    control = []
    for code in codes:
        control += [f"alter vgain{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(6)]
        for level in (vdd, 0):
            control += [f"alter vquench_b dc={level}", "op", "print i(vdd)"]
    log = bench.run(bench.analog_fixture(tune, codes[0]) + ".control\n" + "\n".join(control) + "\n.endc\n", label="tail")
    found = [float(value) for value in re.findall(r"(?m)^i\(vdd\)\s*=\s*(\S+)", log)]
    if len(found) != 2 * len(codes):
        raise ngspice.SimulationError(f"the supply current was printed {len(found)} times for {len(codes)} codes")
    return [found[2 * index + 1] - found[2 * index] for index in range(len(codes))]


def settled_amplitude(bench, tune, gain):
    """The settled amplitude over the last 0.2 us of a window held open for 1.9 us, and whether data is high."""
    data_high, amplitude = bench.held_window(tune, gain, 20e-6, stop=2e-6, amplitude_span=0.2e-6, data_span=0.1e-6)
    return amplitude, data_high


def main():
    bench = rxbench.Bench("startup")
    trims = bench.trims()
    conductance = {code: found.conductance_s for code, found in trims.by_gain.items()}
    lower, upper = max(trims.startup - 1, 0), trims.startup
    currents = tail_currents(bench, trims.tune, [lower, upper])
    span = conductance[lower] - conductance[upper]
    critical = currents[0] + (currents[1] - currents[0]) * conductance[lower] / span if span > 0 else currents[1]
    step = trims.log_gain(upper) - trims.log_gain(lower)

    # the quarter leg of the loop, on at the start-up code
    fine = bench.admittances([upper], "gain", trims.tune, fine=1)[upper].log_gain(rxbench.WINDOW_S)
    figures = dict(first_code=trims.startup, tune_code=trims.tune, critical_tail_ua=critical * 1e6, lsb_nat=step,
                   fine_step_nat=fine - trims.log_gain(upper))

    # Mismatch samples skip the transient search, and their headroom is taken from the top of its bracket,
    # unless RX_CALIBRATE_SAMPLES is set (make corners).
    if bench.corner.seed and not os.environ.get("RX_CALIBRATE_SAMPLES"):
        highest = trims.startup + rxbench.CALIBRATION_SPAN
        figures["codes_above"] = rxbench.GAIN_CODES - 1 - highest - rxbench.gain_offset(highest)
        rxbench.report(**figures)
        return 0

    # A design whose code 0 is already high, or which stays low over the bracket, has no calibrated code.
    # That is a measured result: the figures found so far are printed, and the rows that need the rest
    # fail with no value.
    try:
        trims = bench.calibrate(trims)
    except measure.TrimRangeError as error:
        rxbench.report(**figures)
        print(f"no calibrated start-up code: {error}", file=sys.stderr)
        return 0
    operating = trims.calibrated + trims.offset
    figures |= dict(calibrated_code=trims.calibrated, calibrated_above_first=trims.calibrated - trims.startup,
                    offset_codes=trims.offset, codes_above=rxbench.GAIN_CODES - 1 - operating)
    if operating > rxbench.GAIN_CODES - 1:
        rxbench.report(**figures)
        print(f"the operating code {trims.calibrated} + {trims.offset} passes the top code", file=sys.stderr)
        return 1
    amplitude, data_high = settled_amplitude(bench, trims.tune, operating)
    figures |= dict(gain_code=operating, log_gain_nat=trims.log_gain(operating), settled_amplitude_v=amplitude,
                    data_high_when_settled=int(data_high))
    rxbench.report(**figures)


if __name__ == "__main__":
    sys.exit(main())
