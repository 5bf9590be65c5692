#!/usr/bin/env python3
"""Write the synthesised rx_logic netlist as a SPICE subcircuit on kit cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CODE = " ".join(f"code{index}" for index in range(8))
PORTS = ("clk en data coding track_en gain0 gain1 gain2 gain3 gain4 gain5 bias_en bias_enb quench quench_b extinct "
         f"extinct_b bit bit_valid locked {CODE} clip vdd vss")
INPUTS = {"clk", "en", "data", "coding", "track_en"} | {f"gain{index}" for index in range(6)}
# bit is a SystemVerilog keyword, so the RTL names that output bit_out
OUTPUTS = {"bias_en": "bias_en", "quench": "quench", "extinct": "extinct", "bit_out": "bit", "bit_valid": "bit_valid",
           "locked": "locked", "clip": "clip"} | {f"code{index}": f"code{index}" for index in range(8)}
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
    module = design["modules"].get("rx_logic")
    if module is None:
        raise SystemExit(f"{netlist} holds no module rx_logic")
    pins = cell_pins(library)
    names = net_names(module)
    # an output left open in the RTL (Q_N of the capture flop) is dropped from the cell's connections
    directions = {kind: {pin: port["direction"] for pin, port in cell_module["ports"].items()}
                  for kind, cell_module in design["modules"].items()}

    # a bus becomes one pin a bit, gain[5:0] as gain0 to gain5
    ports = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            pin = name if len(port["bits"]) == 1 else f"{name}{index}"
            ports[bit] = pin if port["direction"] == "input" else f"{OUTPUTS.get(pin, pin)}_logic"
    expected = INPUTS | {f"{name}_logic" for name in OUTPUTS.values()}
    if set(ports.values()) != expected:
        raise SystemExit(f"ports {sorted(ports.values())} differ from {sorted(expected)}")

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise SystemExit(f"undriven bit {bit!r} in {netlist}")
            return CONSTANTS[bit]
        return ports.get(bit) or f"n_{names.get(bit, bit)}"

    lines = [f"* rx_logic on kit cells, synthesised from rtl/rx_logic.sv",
             f".include {os.path.relpath(drive, output.parent)}", "",
             f".subckt rx_logic {PORTS}"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {kind} is not in {library}")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif cell["connections"].get(pin):
                nodes.append(net(cell["connections"][pin][0]))
            elif directions.get(kind, {}).get(pin) == "output":
                nodes.append(f"n_open_{index}_{pin.lower()}")
            else:
                raise SystemExit(f"pin {pin} of {name} ({kind}) is not connected")
        short = kind.removeprefix("sky130_fd_sc_hd__")
        lines.append(f"x{index}_{short} {' '.join(nodes)} {kind}")
    # the drive takes the complement of the decoder's and the code's outputs (spice/rx_logic_drive.spice)
    static = ["bit", "bit_valid", "locked", *(f"code{index}" for index in range(8)), "clip"]
    lines += [f"xinvert_{name} {name}_logic vss vss vdd vdd {name}_logic_b sky130_fd_sc_hd__inv_1" for name in static]
    code_logic = " ".join(f"code{index}_logic_b" for index in range(8))
    lines += ["cw_clk clk vss 2f ; estimated wire", "cw_en en vss 2f ; estimated wire",
              "cw_data data vss 2f ; estimated wire from rx_slice", "cw_coding coding vss 2f ; estimated wire",
              "cw_track_en track_en vss 2f ; estimated wire",
              *(f"cw_gain{index} gain{index} vss 2f ; estimated wire" for index in range(6)),
              "xdrive bias_en_logic quench_logic extinct_logic bit_logic_b bit_valid_logic_b locked_logic_b",
              f"+ {code_logic} clip_logic_b",
              "+ bias_en bias_enb quench quench_b extinct extinct_b bit bit_valid locked",
              f"+ {CODE} clip vdd vss rx_logic_drive",
              ".ends", ""]
    output.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("library", type=Path, help="kit standard-cell SPICE")
    parser.add_argument("drive", type=Path, help="spice/rx_logic_drive.spice")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    for path in (arguments.netlist, arguments.library, arguments.drive):
        if not path.is_file():
            sys.exit(f"{path} is missing")
    convert(arguments.netlist, arguments.library, arguments.drive, arguments.output)


if __name__ == "__main__":
    main()
