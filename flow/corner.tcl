read_liberty $::env(CORNER_LIB)
read_verilog $::env(RUN_DIR)/sar_logic.v
link_design sar_logic
read_spef $::env(RUN_DIR)/sar_logic.spef
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)

if {$::env(CORNER) eq "typical"} {
  # ACTIVITY OF CONVERSIONS
  read_vcd -scope tb_sar_logic/dut $::env(ACTIVITY_VCD)
  set power [sta::design_power [sta::cmd_scene]]
  puts [format "logic_power_mw = %.4f" [expr {[lindex $power 3] * 1e3}]]
  report_activity_annotation
  report_power
} else {
  puts [format "setup_slack_$::env(CORNER)_ns = %.3f" [worst_slack -max]]
  puts [format "hold_slack_$::env(CORNER)_ns = %.3f" [worst_slack -min]]
}

# PLATE ARRIVAL
# Latest arrival of dp and dn after the rising edge at the clock pin, clock
# tree included. The array needs them by 8.75 ns at the slow corner.
if {$::env(CORNER) eq "slow"} {
  set latest ""
  foreach path_end [find_timing_paths -to [get_ports {dp[*] dn[*]}] -path_delay max \
                      -group_path_count 100 -endpoint_path_count 1] {
    set arrival [$path_end data_arrival_time]
    if {$latest eq "" || $arrival > $latest} { set latest $arrival }
  }
  if {$latest eq ""} { error "no timed path reaches dp or dn" }
  puts [format "dp_arrival_slow_ns = %.3f" [expr {$latest * 1e9}]]
  report_checks -to [get_ports {dp[*] dn[*]}] -path_delay max
}
