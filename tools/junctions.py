"""Write the junction areas and perimeters of every kit transistor in SPICE files from w and nf.

Each finger has w/nf of width and each diffusion region is 0.29 um long (contact, enclosure and
poly spacing). Regions alternate source, drain, source, so with an even nf the sources hold both
ends. Perimeters count the whole outline of each region.

    python3 tools/junctions.py spice/rx_osc.spice [...]    rewrite in place
    python3 tools/junctions.py --check spice/*.spice       fail where a value differs by over 2%
"""

import re
import sys

LENGTH = 0.29
DEVICE = re.compile(r"^(x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__[np]fet_\w+)(.*?)(\s*;.*)?$", re.I)


def junctions(width, fingers):
    finger = width / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    region_area, region_perimeter = finger * LENGTH, 2 * (finger + LENGTH)
    return {"ad": drains * region_area, "as": sources * region_area,
            "pd": drains * region_perimeter, "ps": sources * region_perimeter}


def values(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", text)}


def parse(line):
    """The device's match, its given values and the junctions that its w and nf call for, or None."""
    match = DEVICE.match(line)
    if not match:
        return None
    given = values(match[2])
    wanted = junctions(float(given["w"]), int(float(given.get("nf", "1")))) if "w" in given else None
    return match, given, wanted


def rewrite(line):
    found = parse(line)
    if not found or not found[2]:
        return line
    match, given, wanted = found
    parts = [f"w={given['w']}", f"l={given['l']}", f"nf={int(float(given.get('nf', '1')))}"]
    parts += [f"{key}={value:.4g}" for key, value in wanted.items()]
    parts += [f"{key}={value}" for key, value in given.items() if key not in ("w", "l", "nf", "ad", "as", "pd", "ps")]
    return f"{match[1]} {' '.join(parts)}{match[3] or ''}"


def differs(line):
    found = parse(line)
    if not found:
        return False
    _, given, wanted = found
    if not wanted:
        return True
    return any(key not in given or abs(float(given[key]) - value) > 0.02 * value for key, value in wanted.items())


def main(arguments):
    check = arguments[:1] == ["--check"]
    paths = arguments[1:] if check else arguments
    if not paths:
        print(__doc__)
        return 2
    bad = 0
    for path in paths:
        lines = open(path).read().split("\n")
        if check:
            for number, line in enumerate(lines, 1):
                if differs(line):
                    print(f"{path}:{number}: junction areas do not follow w and nf")
                    bad += 1
        else:
            open(path, "w").write("\n".join(map(rewrite, lines)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
