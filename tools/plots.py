"""Curves of the datasheet from the extracted rx_core, through the receiver benches' own decks.

    python3 tools/plots.py [--corner tt,ss_cold,ff_hot] [--jobs 2]
"""

import argparse
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from harness import measure, ngspice, rxbench  # noqa: E402

DOC = ROOT / "doc"
EXTRACTED = ROOT / "build/extracted/rx_core_merged.spice"
SCHEMATIC_LEAVES = ("rx_buf", "rx_env", "rx_slice", "rx_bias")
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# the files whose last commit names the design that a run simulated
SIMULATED = ["spice", "layout", "benches", "harness", "testbench", "flow", "rtl", "tools/plots.py"]

SUPPLY_PERIODS = 3
SUPPLY_DBM = -70.0
LOG_GAIN_BAND = (3.5, 4.3)
TUNE_BAND_PCT = 1.5

# 600 x 400 px
FIGURE_SIZE = (6.0, 4.0)
FIGURE_DPI = 100


class ExtractedBench(rxbench.Bench):
    """A receiver bench on Magic's extraction of rx_core (fingers merged) and the other blocks' schematics,
    as signoff/rx.toml simulates them."""

    def run(self, body, wake=None, label=None):
        self.runs += 1
        files = [EXTRACTED] + [ROOT / "spice" / f"{leaf}.spice" for leaf in SCHEMATIC_LEAVES]
        files += [ROOT / "spice/rx.spice", ROOT / "spice/tank_inductor.spice"]
        if wake == "cosim":
            files.append(ROOT / "spice/rx_logic_cosim.spice")
        elif wake is not None:
            raise ValueError(f"no sequencer view {wake}")
        for path in files:
            if not path.exists():
                raise ngspice.SimulationError(f"{path} is missing; run make rx_logic and make {EXTRACTED.relative_to(ROOT)}")
        includes = "".join(f'.include "{path}"\n' for path in files)
        deck = f"* {self.name} at {self.corner.name}, extracted rx_core\n{rxbench.header(self.corner)}{self.extra_cards}{includes}{body}"
        return ngspice.run(deck, self.folder, name=label or f"{self.name}{self.runs}")


def phase_spans(transient):
    """Start and stop of each phase after enable: wake-up, then settle, window and extinction of the last
    quench period, which has settled."""
    clock = rxbench.CLOCK_S
    first_settle = rxbench.FIRST_WINDOW_S - clock
    window = transient.windows[-1]
    return {
        "wake-up": (first_settle - 8 * clock, first_settle),
        "settle": (window - clock, window),
        "window": (window, window + clock),
        "extinction": (window + clock, window + 3 * clock),
    }


def simulate(corner_name, supply):
    bench = ExtractedBench("plots", rxbench.CORNERS[corner_name])
    started = time.process_time()
    trims = bench.calibrate(bench.trims())
    operating = trims.operating()
    found = dict(corner=corner_name, tune=trims.tune, startup=trims.startup, calibrated=trims.calibrated,
                 operating=operating,
                 frequency_mhz={code: item.frequency_hz / 1e6 for code, item in trims.by_tune.items()},
                 log_gain={code: trims.log_gain(code) for code in range(rxbench.GAIN_CODES)})
    if supply:
        result = rxbench.run_transient(bench, trims.tune, operating, SUPPLY_PERIODS, [1] * SUPPLY_PERIODS, SUPPLY_DBM)
        found["supply_ma"] = {phase: result.average_supply(*span) * 1e3 for phase, span in phase_spans(result).items()}
        start = result.windows[0] - rxbench.CLOCK_S
        found["supply_ma"]["average"] = result.average_supply(start, start + (SUPPLY_PERIODS - 1) * rxbench.QUENCH_S) * 1e3
        found["waveform"] = (result.time, result.supply)
    print(f"plots {corner_name}: tune {trims.tune}, start-up {trims.startup}, calibrated {trims.calibrated}, "
          f"operating {operating}" + (", supply " + ", ".join(f"{phase} {value:.3f} mA" for phase, value in
                                                                found["supply_ma"].items()) if supply else ""), flush=True)
    return found


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"plots: git {' '.join(arguments)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def revision():
    """The last commit that changed what the runs simulate, and whether those files differ from it."""
    last = git("log", "-1", "--format=%h", "--", *SIMULATED)
    changed = git("status", "--porcelain", "--", *SIMULATED)
    return f"commit {last}" + (" with uncommitted changes" if changed else "")


def figure():
    return plt.subplots(figsize=FIGURE_SIZE, dpi=FIGURE_DPI, layout="constrained")


def save(fig, name):
    fig.savefig(DOC / name, dpi=FIGURE_DPI)
    plt.close(fig)


def plot_log_gain(results):
    fig, axes = figure()
    axes.axhspan(*LOG_GAIN_BAND, color="0.9", label=f"{LOG_GAIN_BAND[0]} to {LOG_GAIN_BAND[1]} nat")
    axes.axhline(0, color="0.5", linewidth=0.8)
    for found in results:
        codes = np.arange(rxbench.GAIN_CODES)
        gains = np.array([found["log_gain"][code] for code in codes])
        colour = COLOURS.get(found["corner"], "k")
        axes.plot(codes, gains, color=colour, label=f"{found['corner']} (tune {found['tune']})")
        axes.plot(found["operating"], found["log_gain"][found["operating"]], "o", color=colour)
    axes.plot([], [], "o", color="0.4", label="operating code")
    axes.set_xlim(0, rxbench.GAIN_CODES - 1)
    axes.set_ylim(-4, None)
    axes.set_xlabel("regeneration code gain[5:0]")
    axes.set_ylabel("small-signal log gain over the window (nat)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(fig, "log_gain_per_code.png")


def plot_tank_frequency(results):
    fig, axes = figure()
    carrier = rxbench.CARRIER_HZ / 1e6
    axes.axhspan(carrier * (1 - TUNE_BAND_PCT / 100), carrier * (1 + TUNE_BAND_PCT / 100), color="0.9",
                 label=f"433 MHz +/- {TUNE_BAND_PCT}%")
    for found in results:
        codes = np.arange(rxbench.TUNE_CODES)
        frequencies = [found["frequency_mhz"][code] for code in codes]
        colour = COLOURS.get(found["corner"], "k")
        axes.plot(codes, frequencies, "o-", color=colour, markersize=3, label=found["corner"])
        axes.plot(found["tune"], found["frequency_mhz"][found["tune"]], "s", color=colour, markersize=7, fillstyle="none")
    axes.plot([], [], "s", color="0.4", markersize=7, fillstyle="none", label="trimmed code")
    axes.set_xlabel("tuning code tune[3:0]")
    axes.set_ylabel("tank resonance (MHz)")
    axes.set_xticks(range(0, rxbench.TUNE_CODES, 3))
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    save(fig, "tank_frequency_per_tune.png")


def plot_supply(results):
    fig, axes = figure()
    shown = [found for found in results if "waveform" in found]
    reference = next((found for found in shown if found["corner"] == "tt"), shown[0])
    time_s, supply = reference["waveform"]
    # a 2 ns running mean hides the carrier-frequency ripple and keeps the phase steps
    width = max(1, int(round(2e-9 / rxbench.TRAN_STEP_S)))
    smooth = np.convolve(supply, np.ones(width) / width, mode="same")
    axes.plot(time_s * 1e6, smooth * 1e3, color=COLOURS.get(reference["corner"], "k"), linewidth=0.8,
              label=f"{reference['corner']}, 2 ns mean")
    shade = {"wake-up": "0.92", "settle": "#fde9c8", "window": "#d4ecd4", "extinction": "#dde3f3"}
    for index, start in enumerate(rxbench.window_starts(SUPPLY_PERIODS)):
        spans = {"settle": (start - rxbench.CLOCK_S, start), "window": (start, start + rxbench.CLOCK_S),
                 "extinction": (start + rxbench.CLOCK_S, start + 3 * rxbench.CLOCK_S)}
        if index == 0:
            spans["wake-up"] = (start - 9 * rxbench.CLOCK_S, start - rxbench.CLOCK_S)
        for phase, (low, high) in spans.items():
            axes.axvspan(low * 1e6, high * 1e6, color=shade[phase], zorder=0, label=phase if index == 0 else None)
    axes.set_xlim(0, time_s[-1] * 1e6)
    axes.set_ylim(0, None)
    axes.set_xlabel("time from the start of the run (us); en rises at 0.1 us")
    axes.set_ylabel("supply current from vdd (mA)")
    axes.legend(loc="upper left", fontsize=8, ncols=2)
    save(fig, "supply_current_by_phase.png")


def write_tables(results, corners, seconds):
    shown = [found for found in results if "supply_ma" in found]
    if shown:
        with open(DOC / "supply_current_by_phase.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["Phase"] + [f"{found['corner']} (mA)" for found in shown])
            for phase in ("wake-up", "settle", "window", "extinction", "average"):
                label = "average over a quench period" if phase == "average" else phase
                writer.writerow([label] + [f"{found['supply_ma'][phase]:.3f}" for found in shown])
    with open(DOC / "trim_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["Corner", "Tuning code", "Small-signal start-up code", "Calibrated start-up code",
                         "Operating code", "Log gain at the operating code (nat)"])
        for found in results:
            writer.writerow([found["corner"], found["tune"], found["startup"], found["calibrated"], found["operating"],
                             f"{found['log_gain'][found['operating']]:.2f}"])
    # substitutions that the datasheet's captions use
    supply_corners = ", ".join(found["corner"] for found in results if "supply_ma" in found)
    (DOC / "plots_run.rst").write_text(
        f".. |plots run| replace:: ``python3 tools/plots.py`` (make plots) on the design of {revision()}, "
        f"{seconds:.0f} CPU s\n"
        f".. |plots corners| replace:: {', '.join(corners)}\n"
        f".. |supply corners| replace:: {supply_corners}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--supply-corner", default="all", help="corners of the supply transient, or all")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args()
    corners = options.corner.split(",")
    for corner in corners:
        if corner not in rxbench.CORNERS:
            parser.error(f"no corner {corner}; known: {', '.join(rxbench.CORNERS)}")
    supply_corners = corners if options.supply_corner == "all" else options.supply_corner.split(",")
    if not EXTRACTED.exists():
        raise SystemExit(f"plots: {EXTRACTED.relative_to(ROOT)} is missing; run make {EXTRACTED.relative_to(ROOT)}")

    started = time.time()
    with ThreadPoolExecutor(max(1, min(options.jobs, 2))) as pool:
        results = list(pool.map(lambda name: simulate(name, name in supply_corners), corners))
    # ngspice runs as child processes, so their CPU time is the children's
    usage = os.times()
    seconds = usage.children_user + usage.children_system + usage.user + usage.system

    plot_log_gain(results)
    plot_tank_frequency(results)
    written = ["log_gain_per_code.png", "tank_frequency_per_tune.png", "trim_codes.csv", "plots_run.rst"]
    if any("waveform" in found for found in results):
        plot_supply(results)
        written += ["supply_current_by_phase.png", "supply_current_by_phase.csv"]
    write_tables(results, corners, seconds)
    print(f"plots: wrote {', '.join('doc/' + name for name in written)} in {time.time() - started:.0f} s, {seconds:.0f} CPU s")


if __name__ == "__main__":
    sys.exit(main())
