#!/usr/bin/env python3
"""Write the synthesised rx_wake netlist as a SPICE subcircuit on kit cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

PORTS = "clk en bias_en bias_enb quench quench_b extinct extinct_b vdd vss"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


def cell_pins(library):
    pins = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", library.read_text()):
        pins[match[1]] = match[2].split()
    return pins


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                plain = re.sub(r"\W", "_", name.lstrip("\\")).strip("_")
                names[bit] = plain if len(net["bits"]) == 1 else f"{plain}_{index}"
    return names


def convert(netlist, library, drive, output):
    design = json.loads(netlist.read_text())
    module = design["modules"].get("rx_wake")
    if module is None:
        raise SystemExit(f"{netlist} holds no module rx_wake")
    pins = cell_pins(library)
    names = net_names(module)

    ports = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise SystemExit(f"port {name} is not one bit wide")
        ports[port["bits"][0]] = name if port["direction"] == "input" else f"{name}_logic"
    expected = {"clk", "en", "bias_en_logic", "quench_logic", "extinct_logic"}
    if set(ports.values()) != expected:
        raise SystemExit(f"ports {sorted(ports.values())} differ from {sorted(expected)}")

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise SystemExit(f"undriven bit {bit!r} in {netlist}")
            return CONSTANTS[bit]
        return ports.get(bit) or f"n_{names.get(bit, bit)}"

    lines = [f"* rx_wake on kit cells, synthesised from rtl/rx_wake.sv",
             f".include {os.path.relpath(drive, output.parent)}", "",
             f".subckt rx_wake {PORTS}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {kind} is not in {library}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"pin {pin} of {name} ({kind}) is not connected")
        short = kind.removeprefix("sky130_fd_sc_hd__")
        lines.append(f"x{index}_{short} {' '.join(nodes)} {kind}")
    lines += ["cw_clk clk vss 2f", "cw_en en vss 2f",
              "xdrive bias_en_logic quench_logic extinct_logic bias_en bias_enb quench quench_b "
              "extinct extinct_b vdd vss rx_wake_drive", ".ends", ""]
    output.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("library", type=Path, help="kit standard-cell SPICE")
    parser.add_argument("drive", type=Path, help="spice/rx_wake_drive.spice")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    for path in (arguments.netlist, arguments.library, arguments.drive):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    convert(arguments.netlist, arguments.library, arguments.drive, arguments.output)


if __name__ == "__main__":
    main()
