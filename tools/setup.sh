#!/usr/bin/env bash
# Installs what the project uses on a fresh machine, and stops on a tool that no package brings.
set -euo pipefail

packages=(python3-numpy python3-matplotlib python3-pytest make)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

# The EDA tools and the kit come with the machine image, not from a registry.
for tool in ngspice signoff iverilog vvp verilator yosys openroad; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT is not set}"
for file in asap7/models/osdi/bsimcmg.osdi asap7/models/ngspice/7nm_TT.pm asap7/netlist/asap7sc7p5t_28_R.sp; do
    [ -f "$PDK_ROOT/$file" ] || { echo "setup: $PDK_ROOT/$file is missing" >&2; exit 1; }
done
# the kit's stock OpenROAD flow, which the flow bench runs (signoff sets FLOW_HOME to it by default)
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "setup: no OpenROAD flow at ${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 1; }
/usr/bin/python3 -c "import numpy, matplotlib, pytest" || { echo "setup: python modules missing" >&2; exit 1; }
