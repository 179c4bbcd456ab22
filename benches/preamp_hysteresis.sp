preamp hysteresis: differential input swept up and down through the trip point

* SUPPLIES AND TAPS
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xtaps vref vdd 0 vcm vlsb vbias 0 vcm_divider

* TOP PLATES
* The plates move apart around vcm by the sweep through 100 ohm onto 1.2 pF, so the gates follow
* through the coupling capacitors as in a trial. The sweep falls to -20 mV, rises to +20 mV and
* falls back, at 5 mV/us: slow enough that the output's lag behind the ramp stays small.
vsweep sweep 0 pwl(0 0 300n 0 4.3u -20m 12.3u 20m 20.3u -20m)
bplate_p source_p 0 v = v(vcm) + v(sweep) / 2
bplate_n source_n 0 v = v(vcm) - v(sweep) / 2
rsource_p source_p top_p 100
rsource_n source_n top_n 100
carray_p top_p 0 1.2p
carray_n top_n 0 1.2p

* CONTROL
* Gates are reset to vbias with the sweep at zero, then float for the whole sweep. The latch stays
* in precharge as the preamplifier's load.
vsample sample_top 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)
vclock comp_clk 0 0

* COMPARATOR
xpreamp top_p top_n pre_p pre_n vbias sample_top vdd 0 0 preamp
xlatch pre_p pre_n comp_clk q qb vdd 0 strongarm_latch

* Gear at reltol 1e-6 keeps charge on the floating gates, as in the decision bench.
.options reltol=1e-6 method=gear
.control
save top_p top_n pre_p pre_n
tran 1n 20.3u 0 5n
let input = v(top_p) - v(top_n)
let output = v(pre_p) - v(pre_n)

* TRIP POINTS
meas tran up_time when output=0 rise=1 from=4.3u to=12.3u
meas tran down_time when output=0 fall=1 from=12.3u to=20.3u
meas tran trip_up find input at=up_time
meas tran trip_down find input at=down_time
let trip_up_mv = 1e3 * trip_up
let trip_down_mv = 1e3 * trip_down
let hysteresis_mv = trip_up_mv - trip_down_mv
let hysteresis_magnitude_mv = abs(hysteresis_mv)

* GAIN AROUND THE TRIP POINT
* Output at +-10 mV on the rising sweep, well inside the linear range.
meas tran low_time when output=-10m rise=1 from=4.3u to=12.3u
meas tran high_time when output=10m rise=1 from=4.3u to=12.3u
meas tran input_low find input at=low_time
meas tran input_high find input at=high_time
let preamp_gain = 20m / (input_high - input_low)

echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "hysteresis_magnitude_mv = $&hysteresis_magnitude_mv"
echo "preamp_gain = $&preamp_gain"
.endc
.end
