#!/usr/bin/env python3
"""rx_wake from time zero and through wake-up on Icarus: prints each unknown output and 'unknown_outputs = N'."""

import logic_sim

if __name__ == "__main__":
    log = logic_sim.icarus("logic_reset", logic_sim.ROOT / "benches" / "rx_wake_reset.sv")
    logic_sim.report(log, "unknown_outputs", "UNKNOWN ")
