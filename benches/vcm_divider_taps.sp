vcm divider taps: vcm, vlsb and vbias awake, and the current drawn from vref

* planted_na draws that current from vcm, so the bench must then read vcm low by planted_na times
* the tap's source resistance, one unit resistor: ten 21.4 um segments of 22.29 kohm at tt.
.param planted_na = 0

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vsleep sleep 0 0
xdut vref vdd 0 vcm vlsb vbias sleep vcm_divider

* PLANTED LOAD
iplanted vcm 0 {planted_na * 1e-9}

.control
op
let vcm_error_mv = 1e3 * (v(vcm) - v(vref) / 2)
let vlsb_error_mv = 1e3 * (v(vlsb) - v(vref) / 4)
let vref_current_ua = -1e6 * i(vreference)
let vdd_current_ua = -1e6 * i(vsupply)
let vbias_v = v(vbias)
echo "vcm_error_mv = $&vcm_error_mv"
echo "vlsb_error_mv = $&vlsb_error_mv"
echo "vref_current_ua = $&vref_current_ua"
echo "vdd_current_ua = $&vdd_current_ua"
echo "vbias_v = $&vbias_v"
.endc
.end
