"""The extracted rx_core with the fingers of each transistor merged into one device.

    python3 layout/merge_fingers.py build/extracted/rx_core.spice build/extracted/rx_core_merged.spice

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
        if len(words) >= 6 and words[0][0] in "xX" and FET.match(words[5]):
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


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    source, target = map(Path, sys.argv[1:])
    if not source.exists():
        print(f"merge_fingers: {source} is missing; run signoff extract first", file=sys.stderr)
        return 1
    text = source.read_text()
    fingers = sum(1 for card in _joined(text.splitlines()) if len(card.split()) >= 6 and FET.match(card.split()[5]))
    merged, devices = merge(text)
    target.write_text(merged)
    print(f"merge_fingers: {fingers} fingers into {devices} transistors, {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
