"""drift: log gain at the operating code when the temperature moves with the codes held, and after a new
calibration at 0 C and 70 C at the same process and supply."""

import sys

import rxbench

STEP_C = 10.0


def log_gain(bench, tune, gain):
    found = bench.admittances([gain], "gain", tune)
    return found[gain].log_gain(rxbench.WINDOW_S)


def main():
    bench = rxbench.Bench("drift")
    trims = bench.trims()
    operating = trims.operating()
    reference = trims.log_gain(operating)
    figures = dict(log_gain_nat=reference)
    for name, change in (("hot", STEP_C), ("cold", -STEP_C)):
        bench.at_temperature(bench.corner.temp + change)
        figures[f"gain_change_{name}_nat"] = log_gain(bench, trims.tune, operating) - reference
    for temperature in (0, 70):
        bench.at_temperature(temperature)
        again = bench.trims()
        figures[f"log_gain_{temperature}c_nat"] = again.log_gain(again.operating())
    rxbench.report(**figures)


if __name__ == "__main__":
    sys.exit(main())
