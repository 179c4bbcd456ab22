read_liberty $::env(CORNER_LIB)
read_verilog $::env(RUN_DIR)/sar_logic.v
link_design sar_logic
read_spef $::env(RUN_DIR)/sar_logic.spef
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

if {$::env(CORNER) eq "typical"} {
  # ACTIVITY OF A CONVERSION
  # Static inputs do not toggle and comp changes on about half of the cycles.
  # The gate enables are high for the cycles of a normal conversion that can
  # load their registers: ahead 3 to 13, assembly 4 to 15, code 15, test none.
  set_power_activity -input -activity 0.0
  set_power_activity -input_ports [get_ports comp] -activity 0.5
  foreach {gate cycles} {ahead_gate 11 assembly_gate 12 code_gate 1 test_gate 0} {
    set enable [get_pins -of_objects [get_cells -hierarchical *$gate*] -filter "direction == input && name == GATE"]
    if {[llength $enable] != 1} { error "no single enable pin for $gate" }
    set_power_activity -pins $enable -activity [expr {$cycles > 0 ? 2.0 / 16 : 0.0}] -duty [expr {$cycles / 16.0}]
  }
  set power [sta::design_power [sta::cmd_scene]]
  puts [format "logic_power_mw = %.4f" [expr {[lindex $power 3] * 1e3}]]
} else {
  puts [format "setup_slack_$::env(CORNER)_ns = %.3f" [worst_slack -max]]
  puts [format "hold_slack_$::env(CORNER)_ns = %.3f" [worst_slack -min]]
}
