#!/usr/bin/env python3
"""rx_logic from time zero and through wake-up on Icarus: prints each unknown output and 'unknown_outputs = N'."""

import sys

import logic_sim

# the packet of the first wake-up must lock and decide its bits, or the decoder's outputs were never exercised
MIN_BITS = 7

if __name__ == "__main__":
    log = logic_sim.icarus("logic_reset", logic_sim.ROOT / "benches" / "rx_wake_reset.sv", logic_sim.LOGIC_RTL)
    try:
        found = logic_sim.counts(log, ("decided_bits", "locks"))
    except logic_sim.LogError as error:
        sys.exit(f"unreadable log: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")
    logic_sim.report(log, "unknown_outputs", "UNKNOWN ")
    if found["decided_bits"] < MIN_BITS or found["locks"] < 1:
        sys.exit(f"{found['decided_bits']} bits decided and {found['locks']} locks, "
                 f"fewer than {MIN_BITS} bits and one lock")
