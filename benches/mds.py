"""mds_carrier and mds_noise: 20 quench periods at the operating code, with the carrier and the seeded
noise, or with the noise alone, and the margin of the tank's envelope against the slicing level."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, ngspice, rxbench  # noqa: E402

PERIODS = 20


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("carrier", "noise"))
    parser.add_argument("--noise-seed", type=int, default=rxbench.NOISE_SEED)
    parser.add_argument("--name", help="bench name, for runs with another noise seed")
    options = parser.parse_args()
    bench = rxbench.Bench(options.name or f"mds_{options.mode}")
    trims = bench.operating_trims()
    operating = trims.operating()
    density, figure = bench.input_noise(trims.tune, trims.noise_code)
    level = rxbench.pin_dbm(-70.0)
    carrier = [1] * PERIODS if options.mode == "carrier" else None
    result = rxbench.run_transient(bench, trims.tune, operating, PERIODS, carrier, level, density,
                                   probes=("v(lc_p)", "v(lc_n)"), noise_seed=options.noise_seed)
    pulses = result.pulses()

    tank = ngspice.read_table(bench.folder / "probes.dat", ["p", "n"])
    margin = measure.carrier_margins if options.mode == "carrier" else measure.noise_margins
    margins = margin(tank["x"], tank["p"] - tank["n"], result.windows, rxbench.WINDOW_S, rxbench.SLICING_LEVEL_V,
                     1 / rxbench.CARRIER_HZ)
    print("margins   " + " ".join(f"{value:.2f}" for value in margins), file=sys.stderr)
    rxbench.report(pulses=sum(pulses), margin_nat=min(margins), tune_code=trims.tune, gain_code=operating,
                   startup_code=trims.startup, calibrated_code=trims.calibrated, offset_codes=trims.offset,
                   log_gain_nat=trims.log_gain(operating), noise_density_nv=density * 1e9, pin_dbm=level,
                   noise_seed=options.noise_seed)


if __name__ == "__main__":
    sys.exit(main())
