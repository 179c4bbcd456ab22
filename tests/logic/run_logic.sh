#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=${1:-$(mktemp -d)}
mkdir -p "$build"
cd "$root"

# VECTORS
python3 -m model.selection --vectors "$build/selection_vectors.txt"

# COMPILE
iverilog -g2012 -o "$build/tb_sar_logic.vvp" tests/logic/tb_sar_logic.sv rtl/sar_logic.sv
iverilog -g2012 -o "$build/tb_sar_logic_reset.vvp" tests/logic/tb_sar_logic_reset.sv rtl/sar_logic.sv

# RUN
vvp -n "$build/tb_sar_logic.vvp" +vectors="$build/selection_vectors.txt"
vvp -n "$build/tb_sar_logic_reset.vvp"
