"""CPU time of each bench of signoff/rx.toml at one corner, from `signoff sim`, several benches side by side.

    python3 tools/bench_times.py [--corner tt] [--jobs 4] [bench ...]

Prints a Markdown table of user plus system seconds of each run, ngspice included. A bench whose run
crashed is marked; one whose rows missed is timed as it is.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def benches(config):
    return re.findall(r'(?m)^name = "(\w+)"', config.read_text().split("[[bench]]", 1)[1].split("[[spec]]", 1)[0])


def measure(bench, corner):
    out = ROOT / "build" / "times" / bench
    command = ["signoff", "sim", "signoff/rx.toml", bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if bench == "mds_carrier":
        command += ["--at", "pin_dbm=-70"]
    log = ROOT / "build" / "times" / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = log.read_text()
    # signoff sim exits 1 when a row misses, which is a result, not a failed run
    crashed = status != 0 and not re.search(r"(?m)^row .*missed on the", output)
    return bench, usage.ru_utime + usage.ru_stime, crashed, output


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("bench", nargs="*")
    options = parser.parse_args()
    names = options.bench or benches(ROOT / "signoff/rx.toml")
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda name: measure(name, options.corner), names))
    print(f"| Bench | CPU at {options.corner} (s) |")
    print("|---|---|")
    bad = 0
    for bench, seconds, failed, output in results:
        print(f"| {bench} | {seconds:.0f}{' (failed)' if failed else ''} |")
        if failed:
            bad += 1
            print(output[-2000:], file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
