"""drift: log gain at the operating code when the temperature moves with the codes held, and after a new
calibration at 0 C and 70 C at the same process and supply."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import rxbench  # noqa: E402

STEP_C = 10.0
RECALIBRATION_NAT = 0.3


def log_gain(bench, tune, gain):
    found = bench.admittances([gain], "gain", tune)
    return found[gain].log_gain(rxbench.WINDOW_S)


def main():
    bench = rxbench.Bench("drift")
    trims = bench.operating_trims()
    operating = trims.operating()
    reference = trims.log_gain(operating)
    figures = dict(log_gain_nat=reference, calibrated_code=trims.calibrated, gain_code=operating)
    for name, change in (("hot", STEP_C), ("cold", -STEP_C)):
        bench.at_temperature(bench.corner.temp + change)
        figures[f"gain_change_{name}_nat"] = log_gain(bench, trims.tune, operating) - reference
    worst = max(abs(figures["gain_change_hot_nat"]), abs(figures["gain_change_cold_nat"]))
    figures["recalibration_step_k"] = STEP_C * RECALIBRATION_NAT / worst

    # a new calibration at each temperature; at the corner's own temperature the one above stands
    for temperature in (0, 70):
        if temperature == bench.corner.temp:
            again = trims
        else:
            bench.at_temperature(temperature)
            again = bench.operating_trims()
        figures[f"log_gain_{temperature}c_nat"] = again.log_gain(again.operating())
        figures[f"calibrated_code_{temperature}c"] = again.calibrated
        figures[f"gain_code_{temperature}c"] = again.operating()
    rxbench.report(**figures)


if __name__ == "__main__":
    sys.exit(main())
