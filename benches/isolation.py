"""isolation: reverse isolation from a differential source across the tank to rf_in, 50 ohm source, at 433 MHz."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import ngspice, rxbench  # noqa: E402


def main():
    bench = rxbench.Bench("isolation")
    trims = bench.trims()
    body = bench.analog_fixture(trims.tune, trims.noise_code, "vtank lc_p lc_n dc 0 ac 1\n")
    body += f""".control
ac lin 1 {rxbench.CARRIER_HZ} {rxbench.CARRIER_HZ}
let leak = mag(v(rf_in))
print leak
.endc
"""
    leak = ngspice.measures(bench.run(body, label="reverse")).get("leak")
    if not leak or leak <= 0:
        raise ngspice.SimulationError(f"the reverse run printed no leak; see {bench.folder}")
    rxbench.report(reverse_db=-20 * math.log10(leak))


if __name__ == "__main__":
    sys.exit(main())
