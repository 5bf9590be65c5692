"""supply: average supply current over six quench periods after wake-up, with the carrier at -70 dBm."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import rxbench  # noqa: E402

PERIODS = 6


def main():
    bench = rxbench.Bench("supply")
    trims = bench.operating_trims()
    operating = trims.operating()
    result = rxbench.run_transient(bench, trims.tune, operating, PERIODS, [1] * PERIODS, -70.0)
    start = result.windows[0] - rxbench.CLOCK_S
    average = result.average_supply(start, start + PERIODS * rxbench.QUENCH_S)
    rxbench.report(idd_active_ma=average * 1e3, gain_code=operating)


if __name__ == "__main__":
    sys.exit(main())
