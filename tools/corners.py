"""The receiver and its blocks over the specification's corners, the crossings of its ranges and a short
mismatch run, through `signoff sim` on a configuration made from signoff/rx.toml.

    python3 tools/corners.py crossings      # each block's shortest bench at the crossings
    python3 tools/corners.py receiver       # patterns 10 and 01 and a packet from enable at every corner and crossing
    python3 tools/corners.py decoder        # packets in the 20/80 coding and at -10 dBm, decoded on chip
    python3 tools/corners.py seeds          # the noise-only margin over five noise records at every corner
    python3 tools/corners.py mismatch       # margins and calibrated start-up code over samples at tt
    python3 tools/corners.py loop_crossings # the tracking mode's loop bench at the crossings
    python3 tools/corners.py loop_mismatch  # the loop bench over mismatch samples at tt, with the settled code
    python3 tools/corners.py loop_noise     # noise alone on transistors at the settled code, beside the plant's count
    python3 tools/corners.py loop_written   # settling from the written-back code 10 K colder and warmer over seeds
    python3 tools/corners.py doc            # doc/corners.md from the last runs

Each run keeps its table and values under build/corners/NAME/spec. A run that crashes or misses a row is
written into the document as it came out.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "corners"
CONFIG = BUILD / "rx_corners.toml"
DOC = ROOT / "doc" / "corners.md"

CORNERS = ["tt", "ss_cold", "ff_hot"]

# name, process, vdd, temperature, passives (None keeps them typical)
CROSSINGS = [
    ("ss_hot", "ss", 1.62, 70, None),
    ("ff_cold", "ff", 1.98, 0, None),
    ("ff_hot_low", "ff", 1.62, 70, None),
    ("ss_passives_low", "ss", 1.62, 0, "low"),
    ("ff_passives_high", "ff", 1.98, 70, "high"),
]

# the block decks that no configuration of signoff/ runs
EXTRA_BENCHES = ["gm_block", "gm_levels", "gm_sleep", "chain_droop"]

BLOCK_BENCHES = ["tank", "startup", "noise", "chain_level", "chain_wake", "env_cm_step", "wake_phases", "sleep"] + EXTRA_BENCHES
RECEIVER_BENCHES = ["decode", "typ", "packet"]

# packets decoded on chip that signoff/rx.toml does not run: the 20/80 coding, and a carrier strong enough
# to lift data late in the extinction
DECODER_COMMANDS = {
    "packet_2080": "python3 benches/packet.py --name packet_2080 --coding 20/80 --pattern 01",
    "packet_strong": "python3 benches/packet.py --name packet_strong --pattern 01 --dbm -10",
}
DECODER_ROWS = [
    ("corners_packet_2080_errors", "packet_2080.payload_errors", "max = 0", "bits",
     "payload bit errors on chip, 20/80 coding, preamble 11 and payload 01 at -70 dBm"),
    ("corners_packet_2080_lock", "packet_2080.lock_bits", "max = 2", "bits", "bits to locked, 20/80 coding"),
    ("corners_packet_strong_errors", "packet_strong.payload_errors", "max = 0", "bits",
     "payload bit errors on chip, preamble 10 and payload 01 at -10 dBm"),
    ("corners_packet_strong_lock", "packet_strong.lock_bits", "max = 2", "bits", "bits to locked at -10 dBm"),
]
# the noise-only margin on four noise records beside the benches' own (rxbench.NOISE_SEED, 1000)
NOISE_SEEDS = [1001, 1002, 1003, 1004]
SEED_COMMANDS = {f"mds_noise_seed{seed}": f"python3 benches/mds.py noise --noise-seed {seed} --name mds_noise_seed{seed}"
                 for seed in NOISE_SEEDS}
SEED_ROWS = [(f"corners_noise_margin_seed{seed}", f"mds_noise_seed{seed}.margin_nat", "min = 0.3", "nat",
              f"noise-only margin at the operating code, noise record {seed}") for seed in NOISE_SEEDS]

# the noise-only check of the loop's plant on transistors
LOOP_COMMANDS = {"loop_noise": "python3 benches/loop.py --noise-check"}

# settling from the code written back at each corner's temperature, on wake-ups 10 K colder and warmer
WRITTEN_SEEDS = 5
WRITTEN_COMMANDS = {"loop_written": f"python3 benches/loop.py --written-seeds {WRITTEN_SEEDS}"}
WRITTEN_ROWS = [(f"corners_loop_settling_written_{name}_{end}", f"loop_written.settling_written_{name}_{end}_ms", "max = 5",
                 "ms", f"tracking mode: {label} settling from the written-back code, 10 K {direction}, "
                 f"over {WRITTEN_SEEDS} seeds (model plant)")
                for name, direction in (("cold", "colder"), ("hot", "warmer"))
                for end, label in (("min", "least"), ("median", "median"), ("max", "greatest"))]

MISMATCH_BENCHES = ["mds_carrier", "mds_noise", "startup"]
MISMATCH_SAMPLES = 5

# rows that hold the mismatch figures, judged only here
MISMATCH_ROWS = [
    ("corners_carrier_margin", "mds_carrier.margin_nat", "min = 0.3", "nat", "carrier margin at -70 dBm, mismatch samples"),
    ("corners_noise_margin", "mds_noise.margin_nat", "min = 0.3", "nat", "noise-only margin, mismatch samples"),
    ("corners_calibrated_code", "startup.calibrated_code", "min = 1", "code", "calibrated start-up code, mismatch samples"),
    ("corners_loop_noise_rate", "loop.settled_noise_rate", "min = 0.002\nmax = 0.05", "",
     "tracking mode: settled noise pulse rate, mismatch samples (model plant)"),
]

RUNS = {
    "crossings": (BLOCK_BENCHES, [name for name, *_ in CROSSINGS], None),
    "receiver": (RECEIVER_BENCHES, CORNERS + [name for name, *_ in CROSSINGS], None),
    "mismatch": (MISMATCH_BENCHES, ["tt"], MISMATCH_SAMPLES),
    "decoder": (list(DECODER_COMMANDS), CORNERS, None),
    "seeds": (["mds_noise"] + list(SEED_COMMANDS), CORNERS, None),
    "loop_crossings": (["loop"], [name for name, *_ in CROSSINGS], None),
    "loop_mismatch": (["loop"], ["tt"], MISMATCH_SAMPLES),
    "loop_noise": (list(LOOP_COMMANDS), CORNERS, None),
    "loop_written": (list(WRITTEN_COMMANDS), CORNERS, None),
}

# each run's folder under build/corners
FOLDERS = {"crossings": "crossings", "receiver": "receiver", "mismatch": "samples", "decoder": "decoder", "seeds": "seeds",
           "loop_crossings": "loop_crossings", "loop_mismatch": "loop_samples", "loop_noise": "loop_noise",
           "loop_written": "loop_written"}


def make_config(samples_only=False):
    """signoff/rx.toml with the crossings, the block decks and the mismatch rows. With samples_only, the
    specification's rows are left out, so that a mismatch run simulates the sampled rows alone."""
    text = (ROOT / "signoff" / "rx.toml").read_text()
    if 'name = "rx"\n' not in text:
        raise SystemExit("corners: signoff/rx.toml does not set name = \"rx\"")
    text = text.replace('name = "rx"\n', 'name = "rx_corners"\n', 1)
    if samples_only:
        limits = (ROOT / "signoff" / "rx.limits.toml").read_text()
        head = [line for line in limits.split("[[corner]]")[0].splitlines() if line.strip() and not line.startswith("#")]
        tables = head.index("[models]")
        corners = "".join("[[corner]]" + block.split("[[spec]]")[0] for block in limits.split("[[corner]]")[1:])
        rest = text.replace('include = "signoff/rx.limits.toml"\n', "", 1).replace('name = "rx_corners"\n', "", 1)
        # rx.toml's own top-level keys stay ahead of every table
        first_table = re.search(r"^\[", rest, flags=re.MULTILINE).start()
        top, rest = rest[:first_table], rest[first_table:]
        text = (top + "\n".join(head[:tables]) + '\nname = "rx_samples"\n' + "\n".join(head[tables:]) + "\n\n" +
                corners + rest.split("[[spec]]")[0])
    parts = [text, "\n# crossings of the specification's ranges\n"]
    for name, process, vdd, temperature, passives in CROSSINGS:
        parts.append(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temperature}\n')
        if passives:
            parts.append(f'res = "{passives}"\ncap = "{passives}"\n')
        parts.append("\n")
    for bench in EXTRA_BENCHES:
        parts.append(f'[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n\n')
    for bench, command in (DECODER_COMMANDS | SEED_COMMANDS | LOOP_COMMANDS | WRITTEN_COMMANDS).items():
        parts.append(f'[[bench]]\nname = "{bench}"\ncommand = "{command}"\n'
                     'cell = ["rx_core", "rx_buf", "rx_env", "rx_slice", "rx_bias"]\nminutes = 240\n\n')
    if not samples_only:
        for name, figure, bound, unit, about in DECODER_ROWS + SEED_ROWS + WRITTEN_ROWS:
            parts.append(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{bound}\nunit = "{unit}"\nabout = "{about}"\n\n')
    for name, figure, bound, unit, about in MISMATCH_ROWS:
        parts.append(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\n{bound}\nsamples = {MISMATCH_SAMPLES}\n'
                     f'corners = ["tt"]\nreason = "a short mismatch run of make corners"\nunit = "{unit}"\n'
                     f'about = "{about}"\n\n')
    BUILD.mkdir(parents=True, exist_ok=True)
    config = BUILD / ("rx_samples.toml" if samples_only else CONFIG.name)
    config.write_text("".join(parts))
    return config


def run(name, jobs):
    benches, corners, samples = RUNS[name]
    config = make_config(samples_only=bool(samples))
    out = BUILD / FOLDERS[name]
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *benches, "--corner", ",".join(corners),
               "-j", str(jobs), "--out", str(out.relative_to(ROOT)), "--samples", str(samples or 0)]
    print(f"corners: {name}: {len(benches)} benches at {len(corners)} corners" +
          (f", {samples} samples" if samples else "") + f" on {jobs} cores", flush=True)
    print("corners: " + " ".join(command), flush=True)
    log = BUILD / f"{FOLDERS[name]}.log"
    (BUILD / f"{FOLDERS[name]}.revision").write_text(revision() + "\n")
    started = time.time()
    with open(log, "w") as handle:
        # the startup bench runs its calibration search on mismatch samples only when asked
        environment = os.environ | {"RX_CALIBRATE_SAMPLES": "1"}
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   env=environment)
        for line in process.stdout:
            handle.write(line)
            if line.startswith(("row ", "SIGNOFF", "Not a sign-off")) or " error" in line.lower():
                print(f"  [{time.time() - started:6.0f} s] {line.rstrip()}", flush=True)
        status = process.wait()
    (BUILD / f"{FOLDERS[name]}.status").write_text(f"{status} {time.time() - started:.0f} {' '.join(command)}\n")
    print(f"corners: {name} ended with exit code {status} after {time.time() - started:.0f} s; log in {log}")
    return status


def pivot(values, corners):
    """Rows against corners (or samples) from signoff's values.csv."""
    table, order = {}, []
    with open(values) as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in table:
                table[record["row"]] = {}
                order.append(record["row"])
            table[record["row"]][record["where"]] = (record["value"], record["unit"])
    columns = [where for where in dict.fromkeys(w for row in order for w in table[row]) if
               any(where.split(" ")[0] == corner for corner in corners)]
    lines = ["| Row | Unit | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for row in order:
        unit = next(iter(table[row].values()))[1]
        cells = [table[row].get(where, ("", ""))[0] for where in columns]
        lines.append(f"| {row} | {unit} | " + " | ".join(_short(cell) for cell in cells) + " |")
    return "\n".join(lines)


def _short(text):
    try:
        return f"{float(text):.4g}"
    except ValueError:
        return text


def committed_sections():
    """The sections of the committed doc/corners.md by title, kept for runs whose results are not in build/
    (a run made on another machine, or before make clean)."""
    if not DOC.exists():
        return {}
    parts = re.split(r"^## ", DOC.read_text(), flags=re.MULTILINE)[1:]
    return {part.split("\n", 1)[0].strip(): "## " + part.rstrip() + "\n" for part in parts}


def section(name, title, text, committed=None):
    benches, corners, samples = RUNS[name]
    out = BUILD / FOLDERS[name]
    status_file = BUILD / f"{FOLDERS[name]}.status"
    lines = [f"## {title}", ""]
    if not status_file.exists():
        if committed and title in committed:
            return committed[title]
        return "\n".join(lines + ["Not run yet.", ""])
    status, seconds, command = status_file.read_text().split(" ", 2)
    recorded = BUILD / f"{FOLDERS[name]}.revision"
    made = f" on commit {recorded.read_text().strip()}" if recorded.exists() else ""
    lines += [text, "", f"Made by `python3 tools/corners.py {name}`{made}, which ran `{command.strip()}` "
              f"(exit code {status}, {seconds} s of wall time).", ""]
    table = out / "spec" / "table.md"
    values = out / "spec" / "values.csv"
    if values.exists():
        lines += ["Values by corner:", "", pivot(values, corners), ""]
    if table.exists():
        lines += ["Rows as signoff judged them over these corners:", "", table.read_text().strip(), ""]
    log = BUILD / f"{FOLDERS[name]}.log"
    printed = [line.rstrip() for line in log.read_text().splitlines()
               if line.split(" ", 1)[0] in benches and ": " in line] if log.exists() else []
    if printed:
        lines += ["Figures as each bench printed them:", "", "```"] + printed + ["```", ""]
    if not values.exists() and not table.exists():
        lines += ["The run left no table; its log is build/corners/" + FOLDERS[name] + ".log.", ""]
    return "\n".join(lines)


# the first committed runs began before their revision was recorded beside them
REVISION = ("A section that names no commit comes from a run of the design of commit 84b56db (slicer loads of 46 and "
            "50 kohm, the layout with the pair in common centroid); the commits after it that those runs met changed only "
            "documents, make corners itself and the startup bench's held-window run, which kept its timing. A section "
            "whose run is not in build/corners is kept as it was committed.")


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "unknown"


def document():
    committed = committed_sections()
    crossings = ", ".join(f"{name} ({process}, {vdd} V, {temperature} C" + (f", res and cap {passives})" if passives else ")")
                          for name, process, vdd, temperature, passives in CROSSINGS)
    text = ["# Corners, crossings and mismatch", "",
            "The specification's corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, res and cap high) and ff_hot "
            f"(1.98 V, 70 C, res and cap low). The crossings are {crossings}. Every figure below is a simulation "
            "of the netlist that signoff/rx.toml names for each block (the extracted layout where a block has one, "
            "else the schematic); the noise added at the source is a .noise estimate. Runs are not part of CI. "
            + REVISION, "",
            section("crossings", "Blocks at the crossings",
                    "Each block's shortest bench once at every crossing: " + ", ".join(BLOCK_BENCHES) + ".", committed),
            section("receiver", "Receiver from enable",
                    "The whole receiver from enable, pattern 10 at -60 dBm (decode), pattern 01 at -70 dBm (typ) and "
                    "the packet of the preamble 10 and the payload 01 at -70 dBm decoded on chip (packet), "
                    "with its own trim search at each corner and crossing.", committed),
            section("decoder", "Packets decoded on chip",
                    "The packet decoded on chip by rx_decode in the 20/80 coding (preamble 11, payload 01, -70 dBm; "
                    "packet_2080) and in Manchester with a carrier of -10 dBm, which lifts data late in the extinction "
                    "(packet_strong), at tt, ss_cold and ff_hot.", committed),
            section("seeds", "Noise margin over noise records",
                    "The noise-only margin of the calibrated mode at the operating code, 20 quench periods, on the "
                    "benches' own noise record (mds_noise, seed 1000) and on four others (seeds " +
                    ", ".join(str(seed) for seed in NOISE_SEEDS) + "), at tt, ss_cold and ff_hot.", committed),
            section("loop_crossings", "Tracking mode at the crossings",
                    "The loop bench (benches/loop.py) at the crossings: the plant fitted at each, rx_logic on Verilator "
                    "against it, and the packet at -85 dBm on transistors in the tracking mode.", committed),
            section("loop_mismatch", "Tracking mode over mismatch at tt",
                    f"The loop bench over {MISMATCH_SAMPLES} mismatch samples at tt, with the code at which the loop "
                    "settles on each.", committed),
            section("loop_noise", "Noise alone in the tracking mode",
                    "The receiver on transistors in the tracking mode with noise alone for 20 windows at the coarse "
                    "code nearest the code at which the loop settles on the plant, beside the plant's expected count "
                    "of pulses, at tt, ss_cold and ff_hot.", committed),
            section("loop_written", "Settling from the written-back code",
                    "The loop bench's settling time on wake-ups 10 K colder and 10 K warmer than the temperature "
                    "at which the code was written back, from that code, over "
                    f"{WRITTEN_SEEDS} seeds of the plant's draws at tt, ss_cold and ff_hot (model plant). The first "
                    "seed is the one of the rows loop_settling_written_cold and loop_settling_written_hot.", committed),
            section("mismatch", "Mismatch at tt",
                    f"{MISMATCH_SAMPLES} mismatch samples at tt of mds_carrier, mds_noise and startup, with the "
                    "margins in nat and the calibrated start-up code.", committed)]
    DOC.write_text("\n".join(text).rstrip() + "\n")
    print(f"corners: wrote {DOC.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", nargs="+", choices=list(RUNS) + ["doc"])
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_args()
    failed = 0
    for what in options.what:
        if what == "doc":
            document()
        else:
            failed |= run(what, options.jobs) != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
