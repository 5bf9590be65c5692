#!/usr/bin/env python3
"""rx_track, the regeneration loop of rx_logic, against its reference model on Verilator: prints each failure,
the counts and 'failures = N'."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import logic_sim  # noqa: E402

# every case of the bench, and the least that a clean run must have exercised
CASES = 27
UPDATES = 60
BITS = 400

if __name__ == "__main__":
    log = logic_sim.verilator("track_bench", logic_sim.ROOT / "testbench" / "rx_track_bench.sv", "rx_track_bench",
                              logic_sim.LOGIC_RTL)
    try:
        found = logic_sim.counts(log, ("cases", "updates", "bits_counted"))
    except logic_sim.LogError as error:
        sys.exit(f"unreadable log: {error}")
    for line in log.splitlines():
        if re.fullmatch(r"(cases|updates|fast_steps|clips|counted_windows|bits_counted|bits_dropped|stage_changes) = \d+", line.strip()):
            print(line.strip())
    failures = logic_sim.report(log, "failures", "FAIL ")
    if found["cases"] < CASES or (failures == 0 and (found["updates"] < UPDATES or found["bits_counted"] < BITS)):
        sys.exit(f"the bench ran {found['cases']} cases, {found['updates']} updates and {found['bits_counted']} "
                 f"counted bits, fewer than {CASES}, {UPDATES} and {BITS}")
