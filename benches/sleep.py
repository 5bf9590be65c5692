"""sleep: supply current with en low and clk running, the sequencer as its synthesized netlist on the kit's
transistors."""

import sys

import rxbench

STOP_S = 2e-6


def main():
    bench = rxbench.Bench("sleep")
    result = rxbench.run_transient(bench, 0, 0, 0, None, wake="gates", enable=False, stop_s=STOP_S)
    average = result.average_supply(STOP_S / 2, STOP_S)
    rxbench.report(idd_sleep_ua=average * 1e6)


if __name__ == "__main__":
    sys.exit(main())
