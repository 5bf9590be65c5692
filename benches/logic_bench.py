#!/usr/bin/env python3
"""rx_wake against its phase table on Verilator: prints each failure and 'failures = N'."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import logic_sim  # noqa: E402

if __name__ == "__main__":
    log = logic_sim.verilator("logic_bench", logic_sim.ROOT / "testbench" / "rx_wake_bench.sv", "rx_wake_bench")
    logic_sim.report(log, "failures", "FAIL ")
