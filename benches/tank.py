"""tank: resonance over the 16 tuning codes at the mid regeneration code, trimmed and untrimmed error."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import measure, rxbench  # noqa: E402

UNTRIMMED_CODE = 7


def main():
    bench = rxbench.Bench("tank")
    found = bench.admittances(list(range(rxbench.TUNE_CODES)), "tune", rxbench.GAIN_CODES // 2)
    frequencies = {code: item.frequency_hz for code, item in found.items()}
    code, error = measure.tune_code(frequencies, rxbench.CARRIER_HZ)
    untrimmed = 100 * (frequencies[UNTRIMMED_CODE] - rxbench.CARRIER_HZ) / rxbench.CARRIER_HZ
    rxbench.report(trimmed_error_pct=error, untrimmed_error_pct=untrimmed, tune_code=code,
                   lowest_mhz=min(frequencies.values()) / 1e6, highest_mhz=max(frequencies.values()) / 1e6,
                   step_pct=100 * (frequencies[UNTRIMMED_CODE] / frequencies[UNTRIMMED_CODE + 1] - 1))


if __name__ == "__main__":
    sys.exit(main())
