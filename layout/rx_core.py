"""Layout of rx_core: devices from the kit's Magic generators, placed and wired with gdstk.

    python3 layout/rx_core.py [--out build/layout/rx_core.gds]

Devices come from spice/rx_core.spice and the blocks below it. The tank capacitors sit in two columns
under the met5 straps of lc_p and lc_n. Every other device sits in a row and brings each terminal up
on a met3 riser to a met4 track in the channel above its row; tracks of one net in several channels
meet on a met3 column at the right edge, and the lc tracks on their met5 straps. The pair halves are drawn as
interdigitated units with dummies at the ends.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SPICE = [ROOT / "spice/rx_core.spice", ROOT / "spice/rx_gm.spice", ROOT / "spice/rx_osc.spice"]
TOP = "rx_core"

LI, MCON = (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM = (89, 44)
TAP, LICON, PSDM = (65, 44), (66, 44), (94, 20)
TEXT = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), M5: (72, 16)}

# ohm per square, from the kit's extraction rules
SHEET = {M3: 0.047, M4: 0.047, M5: 0.029}
LOOP_LIMIT_OHM = 0.3

GRID = 0.005
RISER = 0.5
RISER_PITCH = 1.0
TRACK = 0.5
TRACK_PITCH = 1.0
LC_TRACK = 2.0
LC_TRACK_PITCH = 3.0
DEVICE_GAP = 1.5
ROW_GAP = 1.5
STRIP_GAP = 2.0
RESISTOR_SEGMENT_UM = 10.0
LC = ("lc_p", "lc_n")

# each half of the pair in 2-finger units, in this order, with a dummy finger at each end
PAIRS = {"xosc.xmp": ("xosc.xmp_p", "xosc.xmp_n"), "xosc.xmn": ("xosc.xmn_p", "xosc.xmn_n")}
PATTERN = "ABBA"

ROWS = [
    # the pair halves, centred on the tank's axis
    ["xosc.xmp"],
    ["xosc.xmn"],
    # extinction switch and tuning switches
    ["xosc.xmx_n", "xosc.xmx_nr", "xosc.xmx_p", "xosc.xmx_pr",
     *[f"xosc.xbank{bit}.{name}" for bit in range(4) for name in ("xsw", "xdn_a", "xdn_b", "xup_a", "xup_b")]],
    # pmos of the transconductor; its dummy xdp sits in the next row, which evens out the two widths
    ["xgm.xhead", "xgm.xm3", "xgm.xmpd", "xgm.xmpc", "xgm.xmpr", "xgm.xoff_pdiode", "xgm.xoff_pgate"],
    # nmos of the transconductor and xdp
    ["xgm.xdp", "xgm.xm1", "xgm.xm2", "xgm.xdn", "xgm.xmb", "xgm.xmn", "xgm.xmcas", "xgm.xmr1", "xgm.xmr2",
     "xgm.xoff_ib", "xgm.xoff_vcas", "xgm.xoff_replica"],
    # tail mirror, base tail, quench switch, the legs' switches and the resistors
    ["xosc.xmd", "xosc.xmoff", "xosc.xmbase_p", "xosc.xmbase_n", "xosc.xmq", *[f"xosc.xsg{bit}" for bit in range(6)],
     "xosc.xsf0", "xosc.xsf1", "xosc.xrdeg_p", "xosc.xrdeg_n", "xosc.xrx_n", "xosc.xrx_p", "xgm.xrgate",
     "xgm.xrfilter", "xgm.xrshift", "xgm.xrlevel"],
    # gain legs and the stacks of the fine legs, all of one finger
    [*[f"xosc.xmg{bit}" for bit in range(6)], "xosc.xmf1a", "xosc.xmf1b", *[f"xosc.xmf0{unit}" for unit in "abcd"]],
    # capacitors off the tank
    ["xgm.xcfilter", "xgm.xcvcas", *[f"xgm.xcin{unit}" for unit in range(4)]],
]

# p+ rings tied to vss, each around a run of rows (first, last): the pair and the transconductor's transistors
RINGS = [(0, 1), (3, 4)]
RING_WIDTH = 0.17

TANK_LEFT = ["xosc.xcf_p", *[f"xosc.xbank{bit}.xc_p" for bit in (3, 2, 1, 0)]]
TANK_RIGHT = ["xosc.xcf_n", *[f"xosc.xbank{bit}.xc_n" for bit in (3, 2, 1, 0)]]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via_array(cell, layer, x0, y0, x1, y1, size, space):
    """As many cuts as fit in the box, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
    oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


# netlist

def read_subcircuits():
    found = {}
    for path in SPICE:
        inside = None
        for raw in path.read_text().split("\n"):
            line = re.sub(r"\s;.*", "", raw).strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                inside = words[1]
                found[inside] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                inside = None
            elif inside:
                found[inside]["lines"].append(words)
    return found


def flatten(subcircuits, name=TOP, prefix="", nets=None):
    """Kit devices of the cell as (path, model, nets, parameters), with the top cell's port names kept."""
    ports = subcircuits[name]["ports"]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in subcircuits[name]["lines"]:
        if words[0][0].lower() != "x":
            raise SystemExit(f"rx_core layout: {prefix}{words[0]} is not a subcircuit call")
        pins = [word for word in words[1:] if "=" not in word]
        model, pins = pins[-1], pins[:-1]
        params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
        mapped = [nets.get(pin, f"{prefix}{pin}") for pin in pins]
        path = f"{prefix}{words[0].lower()}"
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], mapped))
            devices += flatten(subcircuits, model, path + ".", inner)
        else:
            devices.append((path, model.removeprefix("sky130_fd_pr__"), mapped, {k: float(v) for k, v in params.items()}))
    return devices


def split_pairs(devices):
    """The pair halves as interdigitated units with shorted dummies at the ends. Returns the devices to draw
    and, for each pair, its units from left to right."""
    byname = {path: (model, nets, params) for path, model, nets, params in devices}
    split = [device for device in devices if device[0] not in sum(PAIRS.values(), ())]
    order = {}
    for prefix, (first, second) in PAIRS.items():
        model, _, params = byname[first]
        if byname[second][0] != model or byname[second][2] != params:
            raise SystemExit(f"rx_core layout: {first} and {second} differ")
        units = PATTERN.count("A")
        nf = int(params.get("nf", 1))
        if nf % units or PATTERN.count("B") != units:
            raise SystemExit(f"rx_core layout: {nf} fingers of {first} do not split into {PATTERN}")
        finger = params["w"] / nf
        unit = {"w": params["w"] / units, "l": params["l"], "nf": nf // units}
        # dummies: gate, source and drain on the body's rail, so that LVS drops them
        rail = byname[first][1][3]
        dummy = {"w": finger, "l": params["l"], "nf": 1}
        order[prefix] = [f"{prefix}_dummy0"]
        split.append((f"{prefix}_dummy0", model, [rail] * 4, dummy))
        count = {"A": 0, "B": 0}
        for letter in PATTERN:
            half = first if letter == "A" else second
            path = f"{half}.unit{count[letter]}"
            count[letter] += 1
            split.append((path, model, byname[half][1], unit))
            order[prefix].append(path)
        order[prefix].append(f"{prefix}_dummy1")
        split.append((f"{prefix}_dummy1", model, [rail] * 4, dummy))
    return split, order


# device generators

RESISTOR_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


def resistor_model(width):
    """The kit draws res_high_po in five widths only."""
    if not any(abs(width - drawn) < 1e-6 for drawn in RESISTOR_WIDTHS):
        raise ValueError(f"res_high_po has no drawing {width} um wide")
    return "res_high_po_" + f"{width:.2f}".replace(".", "p")


def wire_ohm(length, width, layer):
    """Squares times sheet resistance of a straight piece of wire."""
    if width <= 0 or length < 0:
        raise ValueError(f"a wire {length} um long and {width} um wide")
    return length / width * SHEET[layer]


def generator_calls(devices):
    """{cell name: (generator, parameters)} for every distinct device drawing."""
    calls = {}
    for path, model, nets, params in devices:
        if "fet" in model:
            nf = int(params.get("nf", 1))
            finger = params["w"] / nf
            name = f"{model}_w{finger:g}_l{params['l']:g}_nf{nf}".replace(".", "p")
            calls[name] = (model, {"w": f"{finger:g}", "l": f"{params['l']:g}", "nf": nf, "topc": 1, "botc": 0,
                                   "viagb": 100, "guard": 1})
        elif model == "cap_mim_m3_1":
            name = f"cap_w{params['w']:g}_l{params['l']:g}".replace(".", "p")
            calls[name] = (model, {"w": f"{params['w']:g}", "l": f"{params['l']:g}"})
        elif model == "res_high_po":
            segments = max(1, math.ceil(params["l"] / RESISTOR_SEGMENT_UM - 1e-6))
            length = params["l"] / segments
            name = f"res_w{params['w']:g}_l{length:g}".replace(".", "p")
            calls[name] = (resistor_model(params["w"]), {"w": f"{params['w']:g}", "l": f"{length:g}", "guard": 0})
        else:
            raise SystemExit(f"rx_core layout: no drawing for {model} ({path})")
    return calls


def generate(calls, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc draw {name device values} {", "  load $name -silent", "  box 0 0 0 0",
              "  set params [sky130::sky130_fd_pr__${device}_defaults]",
              "  foreach {key value} $values { dict set params $key $value }",
              "  sky130::sky130_fd_pr__${device}_draw $params", "  save $name", "  gds write $name.gds", "}"]
    for name, (device, params) in sorted(calls.items()):
        values = " ".join(f"{key} {value}" for key, value in params.items())
        script.append(f"draw {name} {device} {{{values}}}")
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"], cwd=folder,
                          capture_output=True, text=True, timeout=600)
    cells = {}
    for name in calls:
        path = folder / f"{name}.gds"
        if done.returncode != 0 or not path.exists():
            raise SystemExit(f"rx_core layout: magic drew no {name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        cell = gdstk.read_gds(str(path)).top_level()[0]
        cell.name = name
        cells[name] = cell
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


# device wrappers: each returns a cell, its box and its riser starts (net, x, y) on met3

class Placed:
    def __init__(self, cell, box, risers):
        self.cell, self.box, self.risers = cell, box, risers


def riser_start(cell, x, y):
    """A via2 with its met3 landing, centred at (x, y) on a met2 strap."""
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, M3, x - RISER / 2, y - RISER / 2, x + RISER / 2, y + RISER / 2)


def strap(cell, y0, y1, x0, x1, vias_at):
    """A met2 strap over met1, with via1 at each x of vias_at; the met1 under each via is widened."""
    rect(cell, M2, x0, y0, x1, y1)
    for x in vias_at:
        rect(cell, M1, x - 0.13, y0, x + 0.13, y1)
        via_array(cell, VIA1, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085, 0.15, 0.17)


def riser_positions(left, count, width):
    if count == 1:
        return [left + width / 2]
    return [left + 0.5 + index * (width - 1.0) / (count - 1) for index in range(count)]


def mos(name, device, nets):
    drain, gate, source, body = nets
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    (bx0, by0), (bx1, by1) = device.bounding_box()
    metal = boxes(device, M1)
    ring = min(metal, key=lambda box: box[1])
    stripes = sorted((box for box in metal if box is not ring and box[3] - box[1] > 0.3 and box[1] > ring[3]), key=lambda box: box[0])
    stripe_top = max(box[3] for box in stripes)
    stripe_bottom = min(box[1] for box in stripes)
    pads = [box for box in metal if box is not ring and box not in stripes]
    top_pads = [box for box in pads if box[1] >= stripe_top]
    bottom_pads = [box for box in pads if box[3] <= stripe_bottom]
    finger = stripe_top - stripe_bottom

    # risers: wide devices get one per terminal every 8 um
    per_terminal = max(1, int((bx1 - bx0) / 8.0))
    order = ["s", "g", "b", "d"] if per_terminal == 1 else ["s", "g", "d"] * per_terminal + ["b"]
    if bottom_pads:
        order.insert(2, "gb")
    width = max(bx1 - bx0, len(order) * RISER_PITCH)
    left = (bx0 + bx1) / 2 - width / 2
    xs = riser_positions(left, len(order), width)
    where = {}
    for kind, x in zip(order, xs):
        where.setdefault(kind, []).append(x)
    risers = []

    # gate bars on met1 over the gate contacts, and straps on met2
    for kind, chosen in (("g", top_pads), ("gb", bottom_pads)):
        if not chosen:
            continue
        if kind == "g":
            y0 = min(box[1] for box in chosen)
            y1 = y0 + 0.32
        else:
            y1 = max(box[3] for box in chosen)
            y0 = y1 - 0.32
        xs_here = where[kind] if kind in where else where["g"][:1]
        x0 = min(min(box[0] for box in chosen), *[x - 0.3 for x in xs_here])
        x1 = max(max(box[2] for box in chosen), *[x + 0.3 for x in xs_here])
        rect(cell, M1, x0, y0, x1, y1)
        strap(cell, y0, y1, x0, x1, [(box[0] + box[2]) / 2 for box in chosen])
        for x in xs_here:
            riser_start(cell, x, (y0 + y1) / 2)
            risers.append((gate, x, (y0 + y1) / 2))

    # source and drain straps
    sources, drains = stripes[0::2], stripes[1::2]
    if finger >= 0.78:
        band = min(1.0, (finger - 0.14) / 2)
        bands = {"s": (stripe_bottom, stripe_bottom + band), "d": (stripe_top - band, stripe_top)}
    else:
        middle = (stripe_top + stripe_bottom) / 2
        bands = {"s": (middle - 0.16, middle + 0.16), "d": (middle - 0.16, middle + 0.16)}
    for kind, chosen, net in (("s", sources, source), ("d", drains, drain)):
        y0, y1 = bands[kind]
        centres = [(box[0] + box[2]) / 2 for box in chosen]
        if finger >= 0.78:
            x0 = min(min(centres) - 0.13, *[x - 0.3 for x in where[kind]])
            x1 = max(max(centres) + 0.13, *[x + 0.3 for x in where[kind]])
        elif kind == "s":
            x0, x1 = min(where[kind]) - 0.3, max(centres) + 0.13
        else:
            x0, x1 = min(centres) - 0.13, max(where[kind]) + 0.3
        strap(cell, y0, y1, x0, x1, centres)
        for x in where[kind]:
            riser_start(cell, x, (y0 + y1) / 2)
            risers.append((net, x, (y0 + y1) / 2))

    # body: the guard ring's met1 at the bottom, widened downwards for via1
    x = where["b"][0]
    y1 = ring[3]
    y0 = y1 - 0.32
    rect(cell, M1, min(ring[0], x - 0.3), y0, max(ring[2], x + 0.3), y1)
    strap(cell, y0, y1, x - 0.3, x + 0.3, [x])
    riser_start(cell, x, (y0 + y1) / 2)
    risers.append((body, x, (y0 + y1) / 2))

    box = (min(bx0, left), min(by0, y0), max(bx1, left + width), by1)
    return Placed(cell, box, risers)


def capacitor(name, device, nets):
    """Top plate reached through a met4 tab to the left of the plate, bottom plate by its own met3."""
    top, bottom = nets
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device))
    plate = boxes(device, M3)[0]
    upper = max(boxes(device, M4), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    x = plate[0] - 1.3 - RISER / 2
    y = upper[3] - 0.5
    rect(cell, M4, x - RISER / 2, y - 0.25, upper[0] + 0.5, y + 0.25)
    rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, M3, x - RISER / 2, y - RISER / 2, x + RISER / 2, plate[3])
    risers = [(top, x, plate[3] - RISER / 2), (bottom, plate[2] - RISER / 2, plate[3] - RISER / 2)]
    return Placed(cell, (x - RISER / 2, plate[1], plate[2], plate[3]), risers)


def resistor(name, device, nets, series):
    """Segments side by side in series, joined on met1 at alternate ends."""
    first, second, _ = nets
    cell = gdstk.Cell(name)
    (bx0, by0), (bx1, by1) = device.bounding_box()
    pitch = max(bx1 - bx0 + 1.0, RISER_PITCH * 1.5)
    ends = sorted(boxes(device, M1), key=lambda box: box[1])
    low, high = ends[0], ends[-1]
    for index in range(series):
        cell.add(gdstk.Reference(device, (index * pitch, 0)))
    for index in range(series - 1):
        end = high if index % 2 == 0 else low
        rect(cell, M1, end[0] + index * pitch, end[1], end[2] + (index + 1) * pitch, end[1] + 0.3)
    last = high if (series - 1) % 2 == 0 else low
    risers = []
    # the second riser steps aside so that the first one can pass its end
    for net, end, offset, step in ((first, low, 0.0, 0.0), (second, last, (series - 1) * pitch, RISER_PITCH)):
        x = (end[0] + end[2]) / 2 + offset
        y = end[1] + 0.2 if end is low else end[3] - 0.2
        rect(cell, M1, x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(cell, M2, x - 0.2, y - 0.2, x + step + 0.2, y + 0.2)
        riser_start(cell, x + step, y)
        risers.append((net, x + step, y))
    box = (bx0 - 0.5, by0, bx1 + (series - 1) * pitch + RISER_PITCH + 0.5, by1)
    return Placed(cell, box, risers)


def guard_ring(cell, x0, y0, x1, y1):
    """A p+ tap ring on the centre line (x0, y0, x1, y1), contacted up to met1 on all four sides."""
    half = RING_WIDTH / 2
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, LI, sx0, sy0, sx1, sy1)
        rect(cell, PSDM, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        rect(cell, M1, sx0 - 0.03, sy0 - 0.03, sx1 + 0.03, sy1 + 0.03)
    # contacts stop short of the corners, where the sides overlap
    for sx0, sy0, sx1, sy1 in sides:
        if sx1 - sx0 > sy1 - sy0:
            via_array(cell, LICON, sx0 + 0.4, sy0, sx1 - 0.4, sy1, 0.17, 0.17)
            via_array(cell, MCON, sx0 + 0.4, sy0, sx1 - 0.4, sy1, 0.17, 0.19)
        else:
            via_array(cell, LICON, sx0, sy0 + 0.4, sx1, sy1 - 0.4, 0.17, 0.17)
            via_array(cell, MCON, sx0, sy0 + 0.4, sx1, sy1 - 0.4, 0.17, 0.19)


# tank: capacitors in two columns under the lc straps

def tank(devices, cells, strip_width):
    """Left column under lc_p, right column under lc_n, largest capacitors at the bottom. Returns the cell, each
    capacitor's plate box, top plate box and nets, and the height of the columns."""
    cell = gdstk.Cell("rx_core_tank")
    byname = {path: (model, nets, params) for path, model, nets, params in devices}
    inner = 1.0 + strip_width
    y = 0.0
    placed = {}
    for left, right in zip(TANK_LEFT, TANK_RIGHT):
        device = cells[cap_name(byname[left][2])]
        plate = boxes(device, M3)[0]
        height = plate[3] - plate[1]
        # left column is mirrored so that the generator's bottom contact faces outwards
        for path, mirror in ((left, True), (right, False)):
            nets = byname[path][1]
            if mirror:
                origin = (-inner + 0.5 + plate[2], y - plate[1])
                cell.add(gdstk.Reference(device, origin, rotation=math.pi, x_reflection=True))
                box = (origin[0] - plate[2], y, origin[0] - plate[0], y + height)
            else:
                origin = (inner - 0.5 - plate[2], y - plate[1])
                cell.add(gdstk.Reference(device, origin))
                box = (origin[0] + plate[0], y, origin[0] + plate[2], y + height)
            upper = max(boxes(device, M4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            if mirror:
                top = (origin[0] - upper[2], y + upper[1] - plate[1], origin[0] - upper[0], y + upper[3] - plate[1])
            else:
                top = (origin[0] + upper[0], y + upper[1] - plate[1], origin[0] + upper[2], y + upper[3] - plate[1])
            placed[path] = (box, top, nets)
        y += height + 3.0
    return cell, placed, y - 3.0 + 1.1


def cap_name(params):
    return f"cap_w{params['w']:g}_l{params['l']:g}".replace(".", "p")


def draw_tank(cell, placed, strip_width):
    """Via4 from the top plates to the straps, the fixed capacitors' bottom plates across the axis, and the
    bank plates out to their risers. Returns riser starts and the loop resistance."""
    risers = []
    # via4 on a tab above each top plate: Magic drops a via4 that sits on the plate's own via3
    for path, (box, top, nets) in placed.items():
        rect(cell, M4, top[0], top[3] - 0.5, top[2], box[3] + 1.1)
        via_array(cell, VIA4, top[0] + 0.2, box[3] + 0.1, top[2] - 0.2, box[3] + 0.9, 0.8, 0.8)

    # fixed capacitors: xcf_p's plate reaches lc_n in its upper half, xcf_n's reaches lc_p in its lower half
    fixed_p, fixed_n = placed[TANK_LEFT[0]], placed[TANK_RIGHT[0]]
    crossings = []
    for (box, top, nets), other, upper_half, side in ((fixed_p, fixed_n, True, 1), (fixed_n, fixed_p, False, -1)):
        y0, y1 = (box[1] + box[3]) / 2 + 0.5, box[3]
        if not upper_half:
            y0, y1 = box[1], (box[1] + box[3]) / 2 - 0.5
        far = other[0][0] - 1.5 if side > 0 else other[0][2] + 1.5
        near = box[2] if side > 0 else box[0]
        rect(cell, M3, near, y0, far, y1)
        pad = (1.5, far - 0.2) if side > 0 else (far + 0.2, -1.5)
        rect(cell, M4, pad[0], y0, pad[1], y1)
        middle = (y0 + y1) / 2
        via_array(cell, VIA3, pad[0] + 0.1, y0 + 0.1, pad[1] - 0.1, middle - 0.1, 0.2, 0.2)
        via_array(cell, VIA4, pad[0] + 0.3, middle + 0.1, pad[1] - 0.3, y1 - 0.3, 0.8, 0.8)
        crossings.append(wire_ohm(abs(far - near), y1 - y0, M3))

    # bank plates: out to risers beyond the columns, lower capacitors farther out
    for index, (left, right) in enumerate(zip(TANK_LEFT[1:], TANK_RIGHT[1:])):
        for path, side in ((left, -1), (right, 1)):
            box, top, nets = placed[path]
            bottom = nets[1]
            x = side * (1.0 + strip_width + 1.5 + (len(TANK_LEFT) - 2 - index) * RISER_PITCH)
            edge = box[0] if side < 0 else box[2]
            rect(cell, M3, min(edge, x - RISER / 2), box[1], max(edge, x + RISER / 2), box[1] + 1.0)
            risers.append((bottom, x, box[1] + 0.5))

    # loop: each side's strap from the pin at the fixed capacitors' centre to the capacitor, and the crossing
    pin_y = (fixed_p[0][1] + fixed_p[0][3]) / 2
    paths = []
    for left, right in zip(TANK_LEFT[1:], TANK_RIGHT[1:]):
        distance = abs((placed[left][0][1] + placed[left][0][3]) / 2 - pin_y)
        paths.append(2 * wire_ohm(distance, strip_width, M5))
    paths.append(max(crossings))
    return risers, pin_y, max(paths)


# rows, channels and joins

def build(out):
    subcircuits = read_subcircuits()
    devices, pair_units = split_pairs(flatten(subcircuits))
    rows = [sum((pair_units.get(path, [path]) for path in row), []) for row in ROWS]
    calls = generator_calls(devices)
    cells = generate(calls, out.parent / "devices")
    library = gdstk.Library(TOP)
    for cell in cells.values():
        library.add(cell)
    top = gdstk.Cell(TOP)
    library.add(top)

    listed = set(sum(rows, [])) | set(TANK_LEFT) | set(TANK_RIGHT)
    paths = {path for path, *_ in devices}
    if listed != paths:
        raise SystemExit(f"rx_core layout: placed but not in the netlist {sorted(listed - paths)}, "
                         f"in the netlist but not placed {sorted(paths - listed)}")

    # tank
    widest = max(boxes(cells[cap_name(params)], M3)[0][2] - boxes(cells[cap_name(params)], M3)[0][0]
                 for path, model, nets, params in devices if path in TANK_LEFT)
    strip_width = snap(widest + 9.0)
    tank_cell, placed, tank_top = tank(devices, cells, strip_width)
    tank_risers, pin_y, loop_ohm = draw_tank(tank_cell, placed, strip_width)
    library.add(tank_cell)
    top.add(gdstk.Reference(tank_cell))

    # device rows
    byname = {path: (model, nets, params) for path, model, nets, params in devices}
    y = tank_top
    all_rows = []
    for row in rows:
        items = []
        for path in row:
            model, nets, params = byname[path]
            name = "rx_core_" + path.replace(".", "_")
            if "fet" in model:
                nf = int(params.get("nf", 1))
                device = cells[f"{model}_w{params['w'] / nf:g}_l{params['l']:g}_nf{nf}".replace(".", "p")]
                item = mos(name, device, nets)
            elif model == "cap_mim_m3_1":
                item = capacitor(name, cells[cap_name(params)], nets)
            else:
                segments = max(1, math.ceil(params["l"] / RESISTOR_SEGMENT_UM - 1e-6))
                device = cells[f"res_w{params['w']:g}_l{params['l'] / segments:g}".replace(".", "p")]
                item = resistor(name, device, nets, segments)
            library.add(item.cell)
            items.append(item)
        all_rows.append(items)

    # channel above the tank, then each row and its channel
    risers_by_channel = []
    channel = channel_layout([net for net, *_ in tank_risers], y + ROW_GAP)
    risers_by_channel.append((channel, [(net, x, yy) for net, x, yy in tank_risers]))
    y = channel["top"]
    row_boxes = []
    for index, items in enumerate(all_rows):
        width = sum(item.box[2] - item.box[0] for item in items) + DEVICE_GAP * (len(items) - 1)
        x = -width / 2
        y0 = y + ROW_GAP
        height = max(item.box[3] - item.box[1] for item in items)
        row_boxes.append((x, y0, x + width, y0 + height))
        risers = []
        for first, last in RINGS:
            if index == last:
                ring = (min(box[0] for box in row_boxes[first:]) - ROW_GAP / 2, row_boxes[first][1] - ROW_GAP / 2,
                        max(box[2] for box in row_boxes[first:]) + ROW_GAP / 2, y0 + height + ROW_GAP / 2)
                guard_ring(top, *ring)
                # tie to vss: a via stack on the top side, past the row's end
                rx, ry = snap(ring[2] - 0.3), snap(ring[3])
                rect(top, M1, rx - 0.3, ry - 0.13, rx + 0.3, ry + 0.13)
                rect(top, VIA1, rx - 0.075, ry - 0.075, rx + 0.075, ry + 0.075)
                rect(top, M2, rx - 0.3, ry - 0.3, rx + 0.3, ry + 0.3)
                riser_start(top, rx, ry)
                risers.append(("vss", rx, ry))
        for item in items:
            dx, dy = x - item.box[0], y0 - item.box[1]
            top.add(gdstk.Reference(item.cell, (snap(dx), snap(dy))))
            risers += [(net, snap(rx + dx), snap(ry + dy)) for net, rx, ry in item.risers]
            x += item.box[2] - item.box[0] + DEVICE_GAP
        channel = channel_layout([net for net, *_ in risers], y0 + height + ROW_GAP)
        risers_by_channel.append((channel, risers))
        y = channel["top"]

    # risers and tracks
    right = max(max(x for _, x, _ in risers) for _, risers in risers_by_channel) + 3.0
    spans = {}
    for channel, risers in risers_by_channel:
        for net, x, ry in risers:
            ty, width = channel["tracks"][net]
            rect(top, M3, x - RISER / 2, ry - RISER / 2, x + RISER / 2, ty + width / 2)
            rect(top, VIA3, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            spans.setdefault((id(channel), net), []).append(x)
    channels_of = {}
    for channel, risers in risers_by_channel:
        for net in channel["tracks"]:
            channels_of.setdefault(net, []).append(channel)
    joined = sorted(net for net, found in channels_of.items() if len(found) > 1 and net not in LC)
    join_x = {net: right + index * RISER_PITCH for index, net in enumerate(joined)}
    strips = {"lc_p": (-1.0 - strip_width, -1.0), "lc_n": (1.0, 1.0 + strip_width)}
    labels = {}
    pair_channels = {index + 1 for index, row in enumerate(ROWS) if set(row) & set(PAIRS)}
    for channel_index, (channel, risers) in enumerate(risers_by_channel):
        extents = {}
        for net in channel["tracks"]:
            xs = spans[(id(channel), net)]
            x0, x1 = min(xs) - 0.5, max(xs) + 0.5
            if net in join_x:
                x1 = max(x1, join_x[net] + 0.5)
            if net in strips:
                x0, x1 = min(x0, strips[net][0]), max(x1, strips[net][1])
            extents[net] = (x0, x1)
        # the pair's own channels only: elsewhere the longer track would pass over more of the other rows
        if channel_index in pair_channels and set(LC) <= set(extents):
            extents.update(zip(LC, mirrored(extents[LC[0]], extents[LC[1]])))
        for net, (ty, width) in channel["tracks"].items():
            x0, x1 = extents[net]
            if net in strips:
                via_array(top, VIA4, strips[net][0] + 0.4, ty - width / 2 + 0.19, strips[net][1] - 0.4, ty + width / 2 - 0.19, 0.8, 0.8)
            rect(top, M4, x0, ty - width / 2, x1, ty + width / 2)
            labels.setdefault(net, (M4, (x0 + x1) / 2 if net not in strips else x0 + 1.0, ty))
    for net, x in join_x.items():
        ys = [channel["tracks"][net][0] for channel in channels_of[net]]
        rect(top, M3, x - RISER / 2, min(ys) - TRACK / 2, x + RISER / 2, max(ys) + TRACK / 2)
        for ty in ys:
            rect(top, VIA3, x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
    # the straps end at the last channel with an lc track, to keep their capacitance off the other rows
    strip_top = max(channel["top"] for channel, _ in risers_by_channel if set(LC) & set(channel["tracks"]))
    for net, (x0, x1) in strips.items():
        rect(top, M5, x0, 0.0, x1, strip_top)
        labels[net] = (M5, (x0 + x1) / 2, pin_y)

    # ports
    for port in subcircuits[TOP]["ports"]:
        if port not in labels:
            raise SystemExit(f"rx_core layout: port {port} has no metal")
        layer, x, ly = labels[port]
        top.add(gdstk.Label(port, (snap(x), snap(ly)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
        rect(top, PIN[layer], x - 0.1, ly - 0.1, x + 0.1, ly + 0.1)

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    return loop_ohm, (x1 - x0) * (y1 - y0), (x1 - x0, y1 - y0)


def mirrored(left, right):
    """Spans of the lc_p and lc_n tracks of one channel, each the other's mirror about the tank's axis, and
    covering both."""
    outer = max(-left[0], right[1])
    inner = max(left[1], -right[0])
    return (-outer, inner), (-inner, outer)


def channel_layout(nets, bottom):
    order = sorted(set(nets), key=lambda net: (net not in LC, net))
    tracks, y = {}, bottom
    for net in order:
        width, pitch = (LC_TRACK, LC_TRACK_PITCH) if net in LC else (TRACK, TRACK_PITCH)
        tracks[net] = (snap(y + pitch / 2), width)
        y += pitch
    return {"tracks": tracks, "top": y}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout/rx_core.gds"))
    options = parser.parse_args()
    loop_ohm, area, (width, height) = build(Path(options.out))
    print(f"tank loop resistance = {loop_ohm:.3f} ohm (limit {LOOP_LIMIT_OHM})")
    print(f"area = {area:.0f} um2 ({width:.1f} x {height:.1f} um)")
    if loop_ohm > LOOP_LIMIT_OHM:
        print("rx_core layout: the tank loop resistance is over its limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
