set period 62.5

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set data_inputs [get_ports {rst_n trim_load test_mode test_a[*] test_b[*] test_search[*] sleep}]
set_input_delay -clock clk -max 5.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_input_transition 0.5 [all_inputs]

# rst_n, sleep and trim_load are asynchronous to clk and each passes two
# flops before any other logic reads it.
set_false_path -from [get_ports {rst_n sleep trim_load}]

# The test masks are read only at the edge that begins t0, and they must be
# steady from half a cycle before it to the end of the conversion. They may
# therefore arrive as late as the falling edge before, and they never change
# at the edge that reads them, so their hold is checked against the edge
# before.
set test_masks [get_ports {test_a[*] test_b[*] test_search[*]}]
set_input_delay -clock clk -max 31.25 $test_masks
set_multicycle_path 1 -hold -from $test_masks

# comp comes from the latch's SR stage, which comp_clk starts at the falling
# edge. Regeneration and the SR stage take up to 10 ns at the slow corner.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports comp]

# The trim words are read only by the table fill, and they must be on the pins
# before trim_load rises and hold still until the fill ends, so they are not
# timed from the pins.
set_false_path -from [get_ports {trim[*]}]

# OUTPUTS
# The plates change at the rising edge and the latch fires at the falling edge
# 31.25 ns later, and the drivers and the array need 22.5 ns of that, so dp,
# dn, and the track and drive lines that open the first trial are counted to
# the falling edge. This leaves 8.75 ns after the rising edge.
set plate_outputs [get_ports {dp[*] dn[*] track drive}]
set_output_delay -clock clk -clock_fall -max 22.5 $plate_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $plate_outputs

# comp_clk fires the latch and the fall of sample_top is the sampling instant.
# Each of their edges comes from one flop on either clock edge, so they take
# a path delay from the clock edge instead of an output delay. comp's input
# delay counts from the falling edge at the clock pin and so includes the
# comp_clk delay, and 5 ns of its 10 ns are left for comp_clk.
set_max_delay 5.0 -to [get_ports {comp_clk sample_top}]

# code, valid and power_down are sampled at the next rising edge outside.
set system_outputs [get_ports {code[*] valid power_down}]
set_output_delay -clock clk -max 22.5 $system_outputs
set_output_delay -clock clk -min 0.0 $system_outputs

set_load 0.02 [all_outputs]
