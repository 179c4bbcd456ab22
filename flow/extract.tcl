read_db $::env(RESULTS_DIR)/5_route.odb

# PARASITICS AND NETLIST
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RUN_DIR)/sar_logic.spef
if {![file size $::env(RUN_DIR)/sar_logic.spef]} { error "no parasitics were extracted" }
write_verilog $::env(RUN_DIR)/sar_logic.v

# CELL COUNT
# Taps, fillers, decaps and antenna diodes carry no logic and are left out.
set block [ord::get_db_block]
set units [[$block getDataBase] getDbuPerMicron]
set cells 0
set flops 0
set latches 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  if {[regexp {__(tapvpwrvgnd|fill|decap|diode)} $name]} continue
  incr cells
  if {[regexp {__(s?e?df)} $name]} { incr flops }
  if {[regexp {__dl[xr]} $name]} { incr latches }
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}
puts "cells = $cells"
puts "flops = $flops"
puts "latches = $latches"
puts [format "area_um2 = %.1f" $area]
