"""Builds and runs the logic testbenches of rx_wake, and reads their count from the log."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_MODELS = [CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"]
RTL = ROOT / "rtl" / "rx_wake.sv"
LOGIC_RTL = [ROOT / "rtl" / name for name in ("rx_wake.sv", "rx_decode.sv", "rx_track.sv", "rx_logic.sv")]


class LogError(Exception):
    pass


def count(text, name, marker):
    """The count printed last as 'name = N', which must equal the lines that start with marker."""
    lines = [line for line in text.splitlines() if line.strip()]
    totals = [index for index, line in enumerate(lines) if re.fullmatch(rf"{name} = \d+", line.strip())]
    if len(totals) != 1:
        raise LogError(f"{len(totals)} lines of '{name} = N'")
    total = int(lines[totals[0]].split("=")[1])
    listed = sum(1 for line in lines[:totals[0]] if line.startswith(marker))
    if listed != total:
        raise LogError(f"{name} = {total}, but {listed} lines start with {marker}")
    return total, [line for line in lines if line.startswith(marker)]


def counts(text, names):
    """{name: N} from exactly one line 'name = N' for each name."""
    found = {}
    for name in names:
        lines = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(lines) != 1:
            raise LogError(f"{len(lines)} lines of '{name} = N'")
        found[name] = int(lines[0])
    return found


def folder(name):
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, log, cwd):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd)
    if done.returncode != 0:
        sys.exit(f"{command[0]} failed with {done.returncode}, see {log}")
    return Path(log).read_text()


def verilator_binary(work, bench, top, rtl=(RTL,)):
    """A bench on Verilator, built from the RTL of this tree in the folder work; returns the executable."""
    model = work / "model"
    run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-DFUNCTIONAL", "-DUNIT_DELAY=",
         "--top-module", top, "-Mdir", str(model), *map(str, CELL_MODELS), *map(str, rtl), str(bench)],
        work / "build.log", work)
    return model / f"V{top}"


def verilator(name, bench, top, rtl=(RTL,)):
    """Self-checking bench on Verilator, built from the RTL of this tree in its own folder."""
    work = folder(name)
    return run([str(verilator_binary(work, bench, top, rtl))], work / "run.log", work)


def icarus(name, bench, rtl=(RTL,)):
    """Bench on Icarus with the cell models as the kit gives them."""
    work = folder(name)
    compiled = work / "bench.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *map(str, CELL_MODELS), *map(str, rtl), str(bench)],
        work / "build.log", work)
    return run(["vvp", "-n", str(compiled)], work / "run.log", work)


def report(text, name, marker):
    try:
        total, lines = count(text, name, marker)
    except LogError as error:
        sys.exit(f"unreadable log: {error}")
    for line in lines:
        print(line)
    print(f"{name} = {total}")
    return total
