top switch injection: differential step of the top plates as the reset opens

* planted_ff couples a line that falls by vdd 2 ns after the switches open onto top_p alone, so the
* bench must then read about -planted_ff * vdd / 1.31 pF on top of the switches' own step.
.param planted_ff = 0

* SUPPLIES AND LEVELS
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vcommon vcm 0 {vref / 2}
vquarter vlsb 0 {vref / 4}

* RESET
* Falls at 10 ns with the 0.2 ns edge of the logic's bridges.
vreset reset 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
xdut top_p top_n lsb_p lsb_n vcm vlsb vref reset vdd 0 top_switch

* TOP NODES
* The array's top plate with its share of the bridge, and the LSB node as the top level loads it:
* eight LSB units to held bottom plates, the bridge to the top node and the route.
ctop_p top_p 0 1.29p
ctop_n top_n 0 1.29p
cunits_p lsb_p 0 78f
cunits_n lsb_n 0 78f
cbridge_p lsb_p top_p 10.53f
cbridge_n lsb_n top_n 10.53f
cwire_lsb_p lsb_p 0 0.5f
cwire_lsb_n lsb_n 0 0.5f

* PLANTED COUPLING
vline line 0 pwl(0 {vdd} 12n {vdd} 12.2n 0)
cplanted line top_p {planted_ff * 1e-15}

.ic v(top_p)={vref / 2} v(top_n)={vref / 2} v(lsb_p)={vref / 4} v(lsb_n)={vref}
.options reltol=1e-6 method=gear
.control
save v(top_p) v(top_n) v(lsb_p) v(lsb_n)
tran 5p 16n 0 10p

* STEPS ACROSS THE OPENING
meas tran before_p find v(top_p) at=9.9n
meas tran before_n find v(top_n) at=9.9n
meas tran after_p find v(top_p) at=15.9n
meas tran after_n find v(top_n) at=15.9n
let step_p = after_p - before_p
let step_n = after_n - before_n
let injection_diff_mv = 1e3 * (step_p - step_n)
let injection_common_mv = 1e3 * (step_p + step_n) / 2
echo "injection_diff_mv = $&injection_diff_mv"
echo "injection_common_mv = $&injection_common_mv"
.endc
.end
