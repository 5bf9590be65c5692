"""sleep: supply current with en low and clk running, with rx_logic (sequencer and decoder) as its synthesized
netlist on the kit's transistors."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import rxbench  # noqa: E402

STOP_S = 2e-6
# Nothing oscillates in power-down and the clk edges are breakpoints, so the step may reach 1 ns: the
# gate-level rx_logic (about 2300 transistors) took 757 CPU s at ff_hot with the 0.1 ns step of the
# carrier runs and 91 s with 1 ns, for 0.13078 and 0.13118 uA.
MAX_STEP_S = 1e-9


def main():
    bench = rxbench.Bench("sleep")
    result = rxbench.run_transient(bench, 0, 0, 0, None, wake="gates", enable=False, stop_s=STOP_S,
                                   max_step_s=MAX_STEP_S)
    average = result.average_supply(STOP_S / 2, STOP_S)
    rxbench.report(idd_sleep_ua=average * 1e6)


if __name__ == "__main__":
    sys.exit(main())
