sample_switch on-resistance times its capacitance over the input range

* SOURCES
vdd vdd 0 {vdd}
vtrack track 0 {vdd}
vin in 0 0.6

* SWITCHES UNDER TEST
* Each plate sits 1 mV above the input, so the plate current gives R at every level of the sweep.
xsmall in plate_small track vdd 0 sample_switch units=1
eplate_small plate_small offset_small in 0 1
voffset_small offset_small 0 1m
xlarge in plate_large track vdd 0 sample_switch units=32
eplate_large plate_large offset_large in 0 1
voffset_large offset_large 0 1m

* UNIT CAPACITOR OF THIS CORNER
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vunit unit_top 0 0

.control
dc vin 0 1.2 0.025
let cu = @c.xunit.c1[capacitance]
let r_small = 1m/abs(i(voffset_small))
let r_large = 1m/abs(i(voffset_large))
let rc_small = r_small*cu*1e9
let rc_large = r_large*cu*32e9
let level = v(in)

* WORST LEVEL
let k = 0
let worst_small = 0
let worst_large = 0
while k < length(level)
  if rc_small[k] > rc_small[worst_small]
    let worst_small = k
  end
  if rc_large[k] > rc_large[worst_large]
    let worst_large = k
  end
  let k = k + 1
end

let cu_ff = cu*1e15
let r_max_units1_kohm = r_small[worst_small]/1e3
let r_max_units32_ohm = r_large[worst_large]
let rc_worst_units1_ns = rc_small[worst_small]
let rc_worst_units1_level_v = level[worst_small]
let rc_worst_units32_ns = rc_large[worst_large]
let rc_worst_units32_level_v = level[worst_large]
let rc_worst_ns = rc_worst_units1_ns
let rc_worst_level_v = rc_worst_units1_level_v
if rc_worst_units32_ns > rc_worst_units1_ns
  let rc_worst_ns = rc_worst_units32_ns
  let rc_worst_level_v = rc_worst_units32_level_v
end
let rc_units1_at_0v_ns = rc_small[0]
let rc_units1_at_1v2_ns = rc_small[length(level) - 1]
print cu_ff r_max_units1_kohm r_max_units32_ohm
print rc_worst_units1_ns rc_worst_units1_level_v rc_worst_units32_ns rc_worst_units32_level_v
print rc_units1_at_0v_ns rc_units1_at_1v2_ns
print rc_worst_ns rc_worst_level_v
.endc
.end
