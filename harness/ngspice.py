"""Running ngspice in batch mode and reading what it writes."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|could not find a valid modelname|"
                   r"undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def corner_header(process="tt", temp=27.0, vdd=1.8, res="typ", cap="typ"):
    """Model cards of one corner, for runs outside signoff (tables, make typ)."""
    combined = kit_root() / "libs.tech/combined/sky130.lib.spice"
    text = combined.read_text()
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not section:
        raise SimulationError(f"no section {process} in {combined}")
    lines = []
    for line in section[1].split("\n"):
        words = line.split()
        if line.startswith(".include"):
            name = words[1].strip("'\"")
            if res != "typ":
                name = name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            lines.append(f".include {combined.parent / name}")
        elif line.startswith("."):
            lines.append(line)
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout_s=3600):
    """Run one deck in its own folder with one thread; return the log text or raise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    init = folder / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout_s} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {bad[:2] or ['exit code %d' % done.returncode]}")
    return log


def read_table(path, columns):
    """Read a wrdata file. ngspice writes x, y pairs for each vector; keep x once."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no data to {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path} has {data.shape[1]} columns, not {2 * len(columns)}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not a number")
    table = {"x": data[:, 0]}
    for index, column in enumerate(columns):
        table[column] = data[:, 2 * index + 1]
    return table


def measures(log):
    """name = value lines that .meas and print write."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s+(?:at|from|to|targ|trig)\s*=.*)?\s*$", log, re.I):
        found[match[1].lower()] = float(match[2])
    return found
