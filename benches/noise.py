"""noise: the front end's noise figure at 433 MHz from .noise, the pair one code below start-up (an estimate)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from harness import rxbench  # noqa: E402


def main():
    bench = rxbench.Bench("noise")
    trims = bench.trims()
    density, figure = bench.input_noise(trims.tune, trims.noise_code)
    rxbench.report(nf_db=figure, input_density_nv=density * 1e9, startup_code=trims.startup, tune_code=trims.tune)


if __name__ == "__main__":
    sys.exit(main())
