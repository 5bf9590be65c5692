#!/usr/bin/env python3
"""rx_wake against its phase table on Verilator: prints each failure and 'failures = N'."""

import logic_sim

if __name__ == "__main__":
    log = logic_sim.verilator("logic_bench", logic_sim.ROOT / "benches" / "rx_wake_bench.sv", "rx_wake_bench")
    logic_sim.report(log, "failures", "FAIL ")
