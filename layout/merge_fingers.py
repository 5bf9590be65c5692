"""The extracted rx_core with the fingers of each transistor merged into one device, and the kit's
standard cells with their parallel fingers merged the same way.

    python3 layout/merge_fingers.py build/extracted/rx_core.spice build/extracted/rx_core_merged.spice
    python3 layout/merge_fingers.py --cells KIT_CELLS.spice build/rx_logic/sky130_fd_sc_hd_merged.spice

Magic extracts every finger as a device of its own, which made the receiver's transients about 2.4
times slower (the supply bench at tt: 741 CPU s against 305 s merged). Fingers that share model, length, gate, bulk and the pair of
source and drain nets are one device with the summed width and nf fingers; each net keeps the
junction area and perimeter of every finger side that it touches. Every other line is kept as it is.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

FET = re.compile(r"sky130_fd_pr__[np]fet\w*$")
# a kit cell's finger with any of these is already sized as more than one device
MULTIPLE = {"m", "mult", "nf", "ad", "as", "pd", "ps"}


def _transistor(words):
    """Whether the words of a card are a subcircuit instance of one of the kit's MOSFETs."""
    return len(words) >= 6 and words[0][0] in "xX" and bool(FET.match(words[5]))


class NetlistError(ValueError):
    pass


def _value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text, re.I)
    if not match:
        raise NetlistError(f"cannot read the number {text!r}")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}.get(match[2].lower())
    if scale is None or match[2].lower() not in ("", "u"):
        raise NetlistError(f"unexpected unit in {text!r}")
    return float(match[1])


def _joined(lines):
    """Continuation lines (+) joined to their card."""
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.rstrip("\n"))
    return cards


def merge(text):
    cards = _joined(text.splitlines())
    if not any(card.lower().startswith(".subckt") for card in cards):
        raise NetlistError("no .subckt in the netlist")
    groups = OrderedDict()
    out = []
    for card in cards:
        words = card.split()
        if _transistor(words):
            drain, gate, source, bulk, model = words[1:6]
            fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            missing = {"w", "l", "ad", "as", "pd", "ps"} - set(fields)
            if missing or len(fields) != len(words) - 6:
                raise NetlistError(f"transistor {words[0]} lacks {sorted(missing) or 'a name=value form'}")
            if "nf" in fields or "m" in fields:
                raise NetlistError(f"transistor {words[0]} is already a multi-finger device")
            ends = tuple(sorted((drain, source)))
            key = (model, fields["l"], gate, bulk, ends)
            if key not in groups:
                groups[key] = {"w": 0.0, "nf": 0, "area": {ends[0]: 0.0, ends[1]: 0.0},
                               "perimeter": {ends[0]: 0.0, ends[1]: 0.0}, "name": words[0]}
                out.append(key)
            group = groups[key]
            group["w"] += _value(fields["w"])
            group["nf"] += 1
            group["area"][drain] += _value(fields["ad"])
            group["perimeter"][drain] += _value(fields["pd"])
            group["area"][source] += _value(fields["as"])
            group["perimeter"][source] += _value(fields["ps"])
        else:
            out.append(card)
    lines = []
    for item in out:
        if isinstance(item, tuple):
            model, length, gate, bulk, (first, second) = item
            group = groups[item]
            if first == second:
                area, perimeter = group["area"][first] / 2, group["perimeter"][first] / 2
                sides = (area, perimeter, area, perimeter)
            else:
                sides = (group["area"][first], group["perimeter"][first], group["area"][second], group["perimeter"][second])
            lines.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={group['w']:.6g} l={length} "
                         f"nf={group['nf']} ad={sides[0]:.6g} pd={sides[1]:.6g} as={sides[2]:.6g} ps={sides[3]:.6g}")
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", len(groups)


def merge_cells(text):
    """Parallel fingers of each kit cell as one instance with the multiplier m. The cells' netlists give
    no junction areas, so the fingers that share model, width, length, gate, bulk and the pair of source
    and drain nets are identical devices in parallel: m = N is the same circuit, evaluated once a step
    instead of N times. mult = N keeps the kit's mismatch of one device of N times the area."""
    cards = _joined(text.splitlines())
    if not any(card.lower().startswith(".subckt") for card in cards):
        raise NetlistError("no .subckt in the netlist")
    groups, out, inside = {}, [], False
    for card in cards:
        words = card.split()
        if card.lower().startswith(".subckt"):
            if inside:
                raise NetlistError(f"{words[1]} starts before the last .subckt ends")
            groups, inside = {}, True
        if _transistor(words):
            drain, gate, source, bulk, model = words[1:6]
            fields = [word.lower() for word in words[6:]]
            names = {word.split("=", 1)[0] for word in fields if "=" in word}
            if len(names) != len(fields) or not {"w", "l"} <= names:
                raise NetlistError(f"transistor {words[0]} lacks w, l or a name=value form")
            if names & MULTIPLE:
                raise NetlistError(f"transistor {words[0]} carries {sorted(names & MULTIPLE)}")
            key = (model, gate, bulk, tuple(sorted((drain, source))), tuple(sorted(fields)))
            if key in groups:
                groups[key][1] += 1
                continue
            groups[key] = [len(out), 1]
            out.append(words)
        else:
            out.append(card)
        if card.lower().startswith(".ends"):
            for position, count in groups.values():
                out[position] = " ".join(out[position]) + f" m={count} mult={count}"
            groups, inside = {}, False
    if inside:
        raise NetlistError("a .subckt has no .ends")
    return "\n".join(item if isinstance(item, str) else " ".join(item) for item in out) + "\n"


def main():
    cells = sys.argv[1:2] == ["--cells"]
    arguments = sys.argv[2:] if cells else sys.argv[1:]
    if len(arguments) != 2:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    if not source.exists():
        print(f"merge_fingers: {source} is missing" + ("" if cells else "; run signoff extract first"), file=sys.stderr)
        return 1
    text = source.read_text()
    fingers = sum(1 for card in _joined(text.splitlines()) if _transistor(card.split()))
    if cells:
        merged = merge_cells(text)
        devices = sum(1 for card in merged.splitlines() if _transistor(card.split()))
    else:
        merged, devices = merge(text)
    target.write_text(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
