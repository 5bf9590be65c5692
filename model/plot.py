"""Bit error rate and pulse probability against input power, from the fitted parameters that
benches/model_mds.py --fit writes, and the bit error rate of both modes from the plants that
benches/loop.py --write writes."""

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
from model import plant, regen  # noqa: E402

CORNER_COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}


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


def load_loop(path):
    path = Path(path)
    if not path.exists():
        raise plant.PlantError(f"{path} is missing")
    values = json.loads(path.read_text())
    try:
        found = plant.Plant.from_json(json.dumps(values["plant"]))
        return values["corner"], found, int(values["operating_code"]), found.code_at_rate(float(values["settled_noise_rate"]))
    except (KeyError, TypeError, ValueError) as error:
        raise plant.PlantError(f"{path} is not a loop bench's record: {error}") from None


def loop_ber(paths, out):
    """Manchester bit error rate of the model's own decision in both modes, one curve a mode and corner."""
    levels = np.arange(-96.0, -70.0, 0.25)
    fig, axes = figure("Manchester bit error rate, calibrated and tracking modes",
                       "model fitted to block runs on the extracted core; tracking at the loop's settled noise rate")
    for path in paths:
        corner, found, operating, tracking = load_loop(path)
        colour = CORNER_COLOURS.get(corner, "0.3")
        for code, style, mode in ((operating, "--", "calibrated"), (tracking, "-", "tracking")):
            errors = np.array([found.bit_error_rate(code, level) for level in levels])
            axes.semilogy(levels, np.maximum(errors, 1e-12), style, color=colour,
                          label=f"{corner}, {mode}, code {code}, noise rate {found.noise_rate(code):.1e}")
            print(f"{corner} {mode} code {code}: bit error rate 1e-3 at "
                  f"{np.interp(3, -np.log10(np.maximum(errors, 1e-30)), levels):.1f} dBm")
    axes.set_ylabel("bit error rate")
    axes.set_ylim(1e-8, 1)
    axes.legend(fontsize=7, loc="lower left")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out / "loop_ber.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fit", type=Path, nargs="?")
    parser.add_argument("--loop", type=Path, nargs="+", help="records of benches/loop.py --write, one a corner")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args()
    if options.loop:
        loop_ber(options.loop, options.out)
        return 0
    if options.fit is None:
        parser.error("a fit or --loop is needed")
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
