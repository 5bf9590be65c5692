"""Bit error rate and pulse probability against input power, from the fitted parameters that
benches/model_mds.py --fit writes."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import regen  # noqa: E402


def load(path):
    values = json.loads(Path(path).read_text())
    corner = values.pop("corner")
    return regen.Receiver(**values), corner


def figure(title, note):
    fig, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel("input power (dBm, available from 50 ohm)")
    axes.grid(True, which="both", alpha=0.3)
    fig.text(0.01, 0.01, note, fontsize=7, color="0.35")
    return fig, axes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fit", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()
    receiver, corner = load(options.fit)
    mds = receiver.mds_dbm()
    note = f"model fitted at {corner} to block runs on the extracted core; MDS {mds:.1f} dBm"
    levels = np.arange(np.floor(mds) - 10, np.floor(mds) + 8.01, 0.1)

    fig, axes = figure("Pulse probability in one window", note)
    carrier = [receiver.pulse_probability(level) for level in levels]
    axes.plot(levels, carrier, label="carrier (Rice)")
    axes.axhline(receiver.noise_pulse_probability, color="C3", linestyle="--",
                 label=f"noise alone (Rayleigh), {receiver.noise_pulse_probability:.1e}")
    axes.axhline(regen.RUN_PROBABILITY ** (1 / regen.WINDOWS_COUNTED), color="0.5", linewidth=0.8,
                 label="all of 20 windows with probability 1/2")
    axes.axvline(mds, color="0.5", linewidth=0.8)
    axes.set_ylabel("probability")
    axes.set_ylim(-0.02, 1.02)
    axes.legend(fontsize=8, loc="center right")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(options.out / "model_pulse_probability.png")

    fig, axes = figure("Manchester bit error rate, 10 quench periods a bit", note)
    errors = np.array([receiver.bit_error_rate(level) for level in levels])
    axes.semilogy(levels, np.maximum(errors, 1e-12))
    axes.axvline(mds, color="0.5", linewidth=0.8)
    axes.set_ylabel("bit error rate")
    axes.set_ylim(1e-12, 1.5)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(options.out / "model_ber.png")

    for target in (1e-3, 1e-6):
        level = regen.mds_search(lambda dbm: 1 - receiver.bit_error_rate(dbm), 1 - target, levels[0] - 20, levels[-1] + 20)
        print(f"bit error rate {target:g} at {level:.1f} dBm")
    print(f"model MDS {mds:.2f} dBm at {corner}; plots in {options.out}")


if __name__ == "__main__":
    sys.exit(main())
