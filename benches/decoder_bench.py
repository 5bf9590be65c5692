#!/usr/bin/env python3
"""rx_logic's decoder against its packet model on Verilator: prints each failure, the counts and 'failures = N'."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import logic_sim  # noqa: E402

# every case of the bench and the payload bits that they carry
CASES = 62
BITS = 1602


if __name__ == "__main__":
    log = logic_sim.verilator("decoder_bench", logic_sim.ROOT / "testbench" / "rx_decode_bench.sv", "rx_decode_bench",
                              logic_sim.LOGIC_RTL)
    try:
        found = logic_sim.counts(log, ("cases", "bits"))
    except logic_sim.LogError as error:
        sys.exit(f"unreadable log: {error}")
    for line in log.splitlines():
        if re.fullmatch(r"(cases|bits|windows|noise_pulses|late_rises) = \d+", line.strip()):
            print(line.strip())
    failures = logic_sim.report(log, "failures", "FAIL ")
    # a run with failures misses its row anyway; a clean one must have checked every bit
    if found["cases"] < CASES or (failures == 0 and found["bits"] < BITS):
        sys.exit(f"the bench ran {found['cases']} cases and checked {found['bits']} bits, "
                 f"fewer than its {CASES} cases and {BITS} bits")
