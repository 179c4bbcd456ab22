comparator decision: preamp and latch resolve 0.1 mV after full-scale steps

* SUPPLIES AND TAPS
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xtaps vref vdd 0 vcm vlsb vbias 0 vcm_divider

* TOP PLATES
* Each plate moves by the offset around vcm, the other by its negative: trials of -1.1 V, +0.1 mV,
* -0.1 mV, +1.1 V, -0.1 mV and +0.1 mV differential. A plate sits on 1.2 pF and is driven through
* 1.5 kohm, which with the coupling capacitor settles a step to 1e-4 in about 20 ns at ss_cold,
* as the bottom-plate drivers are to do.
voffset offset 0 pwl(0 0 312.5n 0 312.7n -0.55 375n -0.55 375.2n 50u 437.5n 50u 437.7n -50u
+ 500n -50u 500.2n 0.55 562.5n 0.55 562.7n -50u 625n -50u 625.2n 50u)
bplate_p drive_p 0 v = v(vcm) + v(offset)
bplate_n drive_n 0 v = v(vcm) - v(offset)
rdrive_p drive_p top_p 1.5k
rdrive_n drive_n top_n 1.5k
carray_p top_p 0 1.2p
carray_n top_n 0 1.2p

* CONTROL
* sample_top falls at the end of cycle 4; the latch evaluates in the second half of cycles 5 to 10.
vsample sample_top 0 pwl(0 {vdd} 281.25n {vdd} 281.45n 0)
vclock comp_clk 0 pulse(0 {vdd} 343.75n 0.2n 0.2n 31.05n 62.5n 6)

* COMPARATOR
xpreamp top_p top_n pre_p pre_n vbias sample_top vdd 0 0 preamp
xlatch pre_p pre_n comp_clk q qb vdd 0 strongarm_latch

* Gear and reltol 1e-6: at reltol 1e-4 the floating gates gathered up to 40 uV of charge error
* after a full-scale trial, with either integration method; here it stays near 1 uV.
.options reltol=1e-6 method=gear
.control
save i(vsupply) i(vreference) v(q) v(qb) v(comp_clk) v(pre_p) v(pre_n) v(xpreamp.gate_p) v(xpreamp.gate_n) v(vdd)
tran 20p 687.5n 0 50p
let half = v(vdd)[0] / 2
let pre_diff = v(pre_p) - v(pre_n)

* DECISIONS
* q must read 0 1 0 1 0 1 at the end of the six evaluations; each 0.1 mV trial toggles q.
meas tran q_trial5 find v(q) at=374.5n
meas tran q_trial6 find v(q) at=437n
meas tran q_trial7 find v(q) at=499.5n
meas tran q_trial8 find v(q) at=562n
meas tran q_trial9 find v(q) at=624.5n
meas tran q_trial10 find v(q) at=687n
let decisions_wrong = (q_trial5 gt half) + (q_trial6 lt half) + (q_trial7 gt half) + (q_trial8 lt half) + (q_trial9 gt half) + (q_trial10 lt half)
echo "decisions_wrong = $&decisions_wrong"

* DECISION TIME
* From comp_clk to q for the four 0.1 mV trials; q must cross within the 31 ns evaluation.
meas tran clock6 when v(comp_clk)=$&half rise=1 from=406n to=407n
meas tran clock7 when v(comp_clk)=$&half rise=1 from=468.5n to=469.5n
meas tran clock9 when v(comp_clk)=$&half rise=1 from=593.5n to=594.5n
meas tran clock10 when v(comp_clk)=$&half rise=1 from=656n to=657n
meas tran output6 when v(q)=$&half rise=1 from=406.25n to=437.5n
meas tran output7 when v(q)=$&half fall=1 from=468.75n to=500n
meas tran output9 when v(q)=$&half fall=1 from=593.75n to=625n
meas tran output10 when v(q)=$&half rise=1 from=656.25n to=687.5n
let decide6 = output6 - clock6
let decide7 = output7 - clock7
let decide9 = output9 - clock9
let decide10 = output10 - clock10
let slower_a = ((decide6 + decide7) + abs(decide6 - decide7)) / 2
let slower_b = ((decide9 + decide10) + abs(decide9 - decide10)) / 2
let decision_ns = 1e9 * ((slower_a + slower_b) + abs(slower_a - slower_b)) / 2
echo "decision_ns = $&decision_ns"

* LATCH INPUT AT 0.1 MV
meas tran latch_input_6 find pre_diff at=406n
let latch_input_mv = 1e3 * latch_input_6
echo "latch_input_mv = $&latch_input_mv"

* SUPPLY AND REFERENCE CURRENT
* Averaged over two whole trials, latch switching included.
meas tran supply_average avg i(vsupply) from=437.5n to=562.5n
meas tran reference_average avg i(vreference) from=437.5n to=562.5n
let vdd_current_ua = -1e6 * supply_average
let vref_current_ua = -1e6 * reference_average
echo "vdd_current_ua = $&vdd_current_ua"
echo "vref_current_ua = $&vref_current_ua"

* GATE EXCURSION
let gate_min_p = vecmin(v(xpreamp.gate_p))
let gate_min_n = vecmin(v(xpreamp.gate_n))
let gate_min_v = ((gate_min_p + gate_min_n) - abs(gate_min_p - gate_min_n)) / 2
let gate_max_p = vecmax(v(xpreamp.gate_p))
let gate_max_n = vecmax(v(xpreamp.gate_n))
let gate_max_v = ((gate_max_p + gate_max_n) + abs(gate_max_p - gate_max_n)) / 2
echo "gate_min_v = $&gate_min_v"
echo "gate_max_v = $&gate_max_v"
.endc
.end
