#!/bin/bash
# Usage: bash flow/run_flow.sh RUN_FOLDER
set -euo pipefail

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

[ $# -eq 1 ] || fail "usage: bash flow/run_flow.sh RUN_FOLDER"
root=$(cd "$(dirname "$0")/.." && pwd -P)
run=$(realpath -m "$1")
# signoff passes a folder under build/, so that one part of the repository is allowed
case "$run/" in
  "$root"/build/?*) ;;
  "$root"/*|/opt/*) fail "the run folder must lie outside /opt and outside the repository's sources: $run" ;;
esac
mkdir -p "$run"

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PROJECT_ROOT=$root
export RUN_DIR=$run
export SAR_LOGIC_SDC=$root/flow/sar_logic.sdc
[ -d "$FLOW_HOME" ] || fail "no ORFS at $FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
design=$run/orfs/results/sky130hd/sar_logic/base
logs=$run/orfs/logs/sky130hd/sar_logic/base

# STOCK FLOW TO DETAILED ROUTING
/usr/bin/time -f "cpu_s = %U + %S, wall_s = %e" -o "$run/flow_time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run/orfs" route \
  > "$run/flow.log" 2>&1 || fail "ORFS stopped, see $run/flow.log"
[ -s "$design/5_route.odb" ] || fail "no routed database in $design"

# FIGURES
figures=$run/figures.txt
python3 - "$logs/5_2_route.json" > "$figures" <<'PYTHON' || fail "no detailed-route violation count in $logs/5_2_route.json"
import json, sys
print(f"route_violations = {int(json.load(open(sys.argv[1]))['detailedroute__route__drc_errors'])}")
PYTHON

RESULTS_DIR=$design RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules \
  openroad -no_init -no_splash -exit "$root/flow/extract.tcl" > "$run/extract.log" 2>&1 \
  || fail "extraction failed, see $run/extract.log"
grep -E '^(cells|flops|latches|area_um2) = ' "$run/extract.log" >> "$figures" || true

# ACTIVITY OF CONVERSIONS
# The routed netlist runs 64 checked conversions of the logic testbench (one
# trim set, every 16th code) on the kit's cell models, and its value changes
# set the activity for the typical power. The flops carry a unit delay so that
# the zero-delay clock tree cannot race them. Glitches are not counted.
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
python3 -m model.selection --vectors "$run/selection_vectors.txt" > /dev/null \
  || fail "no vectors from model.selection"
awk '/^trim/ { set++ } set == 2 && (/^trim/ || (conversion++ % 16 == 0 && conversion <= 1024))' \
  "$run/selection_vectors.txt" > "$run/activity_vectors.txt"
[ "$(grep -c '^conv' "$run/activity_vectors.txt")" -eq 64 ] || fail "the activity vectors do not hold 64 conversions"
bash "$root/tools/icarus.sh" "$run/gate_level_build.log" -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
  -o "$run/gate_level.vvp" -s tb_sar_logic -s activity_dump \
  "$root/tests/logic/tb_sar_logic.sv" "$root/flow/activity_dump.sv" "$run/sar_logic.v" \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" > /dev/null \
  || fail "the routed netlist did not compile, see $run/gate_level_build.log"
vvp -n "$run/gate_level.vvp" +vectors="$run/activity_vectors.txt" +vcd="$run/activity.vcd" > "$run/gate_level.log" 2>&1 \
  || fail "the gate-level run stopped, see $run/gate_level.log"
grep -qx 'conversions = 64' "$run/gate_level.log" || fail "the gate-level run did not finish 64 conversions"
grep -qx 'mismatches = 0' "$run/gate_level.log" || fail "the routed netlist disagrees with the model, see $run/gate_level.log"
[ -s "$run/activity.vcd" ] || fail "no activity was dumped"
export ACTIVITY_VCD=$run/activity.vcd

for corner in slow fast typical; do
  case $corner in
    slow)    corner_lib=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast)    corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    typical) corner_lib=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib ;;
  esac
  CORNER=$corner CORNER_LIB=$corner_lib sta -no_init -exit "$root/flow/corner.tcl" > "$run/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner, see $run/sta_$corner.log"
  grep -E '^[a-z_]+ = ' "$run/sta_$corner.log" >> "$figures" || true
done
grep -Eq '^unannotated +0$' "$run/sta_typical.log" || fail "some pins have no simulated activity, see $run/sta_typical.log"
rm -f "$run/activity.vcd"

# Every figure once, as a number
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
for name in route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns \
            dp_arrival_slow_ns logic_power_mw cells flops latches area_um2; do
  line=$(grep -E "^$name = $number\$" "$figures") || fail "$name was not reported"
  [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || fail "$name was reported more than once"
  echo "$line"
done
