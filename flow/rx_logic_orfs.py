#!/usr/bin/env python3
"""rx_logic through the stock OpenROAD flow for sky130hd, then timing at each corner on its own."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import rx_logic_reports as reports

ROOT = Path(__file__).absolute().parents[1]
WORK = ROOT / "build" / "logic_flow"
CONFIG = ROOT / "flow" / "rx_logic_config.mk"
STAGE = Path("sky130hd") / "rx_logic" / "base"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# the corners of rx_logic_config.mk
CORNERS = {
    "slow": LIBRARY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBRARY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

TIMING = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design rx_logic
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]

set clock_pins [all_registers -clock_pins]
puts "registers = [llength $clock_pins]"
foreach pin $clock_pins {{
  puts "register [get_full_name $pin] clocks [llength [get_property $pin clocks]]"
}}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        sys.exit(f"{' '.join(map(str, command))} failed with {done.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("FLOW_HOME does not hold the OpenROAD flow")
    for liberty in CORNERS.values():
        if liberty.name not in CONFIG.read_text():
            sys.exit(f"{CONFIG} does not name {liberty.name}")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    environment = dict(os.environ, RX_LOGIC_ROOT=str(ROOT))
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"],
        WORK / "flow.log", env=environment)

    results = WORK / "results" / STAGE
    report_folder = WORK / "reports" / STAGE
    figures = {"route_violations": reports.route_violations(report_folder / "5_route_drc.rpt",
                                                            WORK / "logs" / STAGE / "5_2_route.json")}

    # one corner a session, so no latency of the other corner leaks in
    for corner, liberty in CORNERS.items():
        script = WORK / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(liberty=liberty, results=results))
        report = report_folder / f"timing_{corner}.rpt"
        run(["sta", "-no_init", "-exit", str(script)], report)
        setup, hold = reports.worst_slacks(report)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except reports.ReportError as error:
        sys.exit(f"rx_logic_orfs: {error}")
