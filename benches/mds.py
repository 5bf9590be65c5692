"""mds_carrier and mds_noise: 20 quench periods at the operating code, with the carrier and the seeded
noise, or with the noise alone."""

import argparse
import sys

import rxbench

PERIODS = 20


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("carrier", "noise"))
    options = parser.parse_args()
    bench = rxbench.Bench(f"mds_{options.mode}")
    trims = bench.trims()
    operating = trims.operating()
    density, figure = bench.input_noise(trims.tune, max(trims.startup - 1, 0))
    level = rxbench.pin_dbm(-70.0)
    carrier = [1] * PERIODS if options.mode == "carrier" else None
    result = rxbench.run_transient(bench, trims.tune, operating, PERIODS, carrier, level, density)
    pulses = result.pulses()
    rxbench.report(pulses=sum(pulses), tune_code=trims.tune, gain_code=operating, startup_code=trims.startup,
                   noise_density_nv=density * 1e9, pin_dbm=level)


if __name__ == "__main__":
    sys.exit(main())
