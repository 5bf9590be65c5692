#!/usr/bin/env python3
"""rx_logic's decoder against its packet model on Verilator: prints each failure, the counts, 'failures = N' and
'stream_failures = N' for the streams of the loop bench's plant."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import logic_sim  # noqa: E402

# streams of the loop bench's plant that clock recovery failed, before or after the change of advance and retard
# (tools/decoder_streams.py)
STREAMS = sorted((logic_sim.ROOT / "tests" / "cases").glob("decoder_stream_*.txt"))
STREAM_CASES = 16
# every case of the bench and the payload bits that they carry
CASES = 63 + len(STREAMS)
BITS = 1602 + 64 * len(STREAMS)


if __name__ == "__main__":
    if len(STREAMS) != STREAM_CASES:
        sys.exit(f"{len(STREAMS)} streams in tests/cases, not the {STREAM_CASES} of tools/decoder_streams.py")
    work = logic_sim.folder("decoder_bench")
    binary = logic_sim.verilator_binary(work, logic_sim.ROOT / "testbench" / "rx_decode_bench.sv", "rx_decode_bench",
                                        logic_sim.LOGIC_RTL)
    (work / "streams.txt").write_text("".join(f"{path}\n" for path in STREAMS))
    log = logic_sim.run([str(binary), f"+streams={work / 'streams.txt'}"], work / "run.log", work)
    try:
        found = logic_sim.counts(log, ("cases", "bits"))
    except logic_sim.LogError as error:
        sys.exit(f"unreadable log: {error}")
    for line in log.splitlines():
        if re.fullmatch(r"(cases|bits|windows|noise_pulses|late_rises) = \d+", line.strip()):
            print(line.strip())
    stream_failures = logic_sim.report(log, "stream_failures", "STREAM FAIL ")
    failures = logic_sim.report(log, "failures", "FAIL ")
    # a run with failures misses its row anyway; a clean one must have checked every bit
    if found["cases"] < CASES or (failures + stream_failures == 0 and found["bits"] < BITS):
        sys.exit(f"the bench ran {found['cases']} cases and checked {found['bits']} bits, "
                 f"fewer than its {CASES} cases and {BITS} bits")
