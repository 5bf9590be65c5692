#!/usr/bin/env python3
"""rx_logic from time zero and through wake-up on Icarus: prints each unknown output and 'unknown_outputs = N'."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import logic_sim  # noqa: E402

# the packet of the first wake-up must lock and decide its bits, and the loop must move the code, or those
# outputs were never exercised
MIN_BITS = 7

if __name__ == "__main__":
    log = logic_sim.icarus("logic_reset", logic_sim.ROOT / "testbench" / "rx_wake_reset.sv", logic_sim.LOGIC_RTL)
    try:
        found = logic_sim.counts(log, ("decided_bits", "locks", "code_changes"))
    except logic_sim.LogError as error:
        sys.exit(f"unreadable log: {error}")
    for name, value in found.items():
        print(f"{name} = {value}")
    logic_sim.report(log, "unknown_outputs", "UNKNOWN ")
    if found["decided_bits"] < MIN_BITS or found["locks"] < 1 or found["code_changes"] < 1:
        sys.exit(f"{found['decided_bits']} bits decided, {found['locks']} locks and {found['code_changes']} changes "
                 f"of the code, fewer than {MIN_BITS} bits, one lock and one change")
