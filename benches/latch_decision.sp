latch decision: the latch alone resolves 0.1 mV of either sign, each after a decision of the other

* SUPPLY
vsupply vdd 0 {vdd}

* INPUTS
* Both inputs sit at 0.75 V, the preamplifier's output common mode, and their difference changes sign
* halfway through every precharge: +, -, +, -, +, - for the six evaluations.
.param input_uv = 100
vsign sign 0 pulse(1 -1 78.15n 0.2n 0.2n 62.3n 125n)
bin_p in_p 0 v = 0.75 + v(sign) * {input_uv * 0.5e-6}
bin_n in_n 0 v = 0.75 - v(sign) * {input_uv * 0.5e-6}

* CLOCK
* The latch evaluates while clk is high, from 31.25 ns on, every 62.5 ns.
vclock clk 0 pulse(0 {vdd} 31.25n 0.2n 0.2n 31.05n 62.5n)

* LATCH
xlatch in_p in_n clk q qb vdd 0 strongarm_latch

.options reltol=1e-6 method=gear
.control
save v(q) v(qb) v(clk) v(vdd)
tran 10p 375n 0 20p
let half = v(vdd)[0] / 2

* DECISIONS 1 TO 5
* The first evaluation only sets the latch from its operating point. q rises on +0.1 mV and falls
* on -0.1 mV; a wrong or missing decision leaves its measure failed, which voids the run.
meas tran clock1 when v(clk)=$&half rise=1 from=93n to=94.5n
meas tran clock2 when v(clk)=$&half rise=1 from=155.5n to=157n
meas tran clock3 when v(clk)=$&half rise=1 from=218n to=219.5n
meas tran clock4 when v(clk)=$&half rise=1 from=280.5n to=282n
meas tran clock5 when v(clk)=$&half rise=1 from=343n to=344.5n
meas tran output1 when v(q)=$&half fall=1 from=93.75n to=125n
meas tran output2 when v(q)=$&half rise=1 from=156.25n to=187.5n
meas tran output3 when v(q)=$&half fall=1 from=218.75n to=250n
meas tran output4 when v(q)=$&half rise=1 from=281.25n to=312.5n
meas tran output5 when v(q)=$&half fall=1 from=343.75n to=375n

* SLOWEST DECISION, EACH SIGN AND BOTH
let rise2 = output2 - clock2
let rise4 = output4 - clock4
let fall1 = output1 - clock1
let fall3 = output3 - clock3
let fall5 = output5 - clock5
let rise_slowest = ((rise2 + rise4) + abs(rise2 - rise4)) / 2
let fall_slowest = ((fall1 + fall3) + abs(fall1 - fall3)) / 2
let fall_slowest = ((fall_slowest + fall5) + abs(fall_slowest - fall5)) / 2
let decision_positive_ns = 1e9 * rise_slowest
let decision_negative_ns = 1e9 * fall_slowest
let decision_ns = 1e9 * ((rise_slowest + fall_slowest) + abs(rise_slowest - fall_slowest)) / 2
echo "decision_positive_ns = $&decision_positive_ns"
echo "decision_negative_ns = $&decision_negative_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
