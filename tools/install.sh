#!/usr/bin/env bash
# System packages and Python modules that the benches, tests and plots use. The EDA tools (ngspice,
# verilator, iverilog, yosys, openroad, sta, magic, signoff), the OpenROAD flow and the PDK come with
# the machine; their absence stops the run here.
set -euo pipefail

missing=()
for tool in ngspice verilator iverilog vvp yosys openroad sta magic signoff make g++ rsync; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "install: not on PATH: ${missing[*]}" >&2
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "install: PDK_ROOT must name a folder that holds sky130A" >&2
  exit 1
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "install: FLOW_HOME must name the OpenROAD flow's folder" >&2
  exit 1
fi

packages=()
command -v stdbuf >/dev/null 2>&1 || packages+=(coreutils)
if [ ${#packages[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${packages[@]}"
fi

python=${PYTHON:-python3}
for module in numpy matplotlib gdstk rst2pdf; do
  "$python" -c "import $module" 2>/dev/null || "$python" -m pip install --quiet "$module"
done
