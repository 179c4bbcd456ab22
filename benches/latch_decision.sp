latch decision: the latch alone finds its trip point, then resolves 0.1 mV of either sign about it, each after a decision of the other

* SUPPLY
vsupply vdd 0 {vdd}

* INPUTS
* Both inputs sit at 0.75 V, the preamplifier's output common mode. Their difference is the level
* under test, plus a swing whose sign changes halfway through every precharge (+, -, +, -, +, - for
* the six evaluations), plus a kick that holds the first evaluation of a search trial 20 mV low.
* planted_mv moves in_p that much further up, so the search must read an offset of -planted_mv.
.param planted_mv = 0
vlevel level 0 dc 0
vswing swing 0 dc 0
vkick_on kick_on 0 dc 0
vsign sign 0 pulse(1 -1 78.15n 0.2n 0.2n 62.3n 125n)
vkick kick 0 pulse(-20m 0 78.15n 0.2n 0.2n 62.3n 125n)
bdifference difference 0 v = v(level) + v(sign) * v(swing) + v(kick) * v(kick_on) + {planted_mv * 1e-3}
bin_p in_p 0 v = 0.75 + v(difference) / 2
bin_n in_n 0 v = 0.75 - v(difference) / 2

* CLOCK
* The latch evaluates while clk is high, from 31.25 ns on, every 62.5 ns.
vclock clk 0 pulse(0 {vdd} 31.25n 0.2n 0.2n 31.05n 62.5n)

* LATCH
xlatch in_p in_n clk q qb vdd 0 strongarm_latch

.options reltol=1e-6 method=gear
.control
save q qb clk vdd
let low = -10m
let high = 10m
let bracketed = 1

* TRIP POINT
* A trial is two evaluations: the kick sets q low, then q rises at the level only if the level lies
* above the trip point. Both ends of the range are tried first, and eleven halvings of 20 mV leave
* 10 uV.
alter vkick_on dc = 1
foreach trial_level -10m 10m
  alter vlevel dc = $trial_level
  tran 10p 125n 0 20p
  let decision = v(q)[length(v(q)) - 1]
  let half = v(vdd)[0] / 2
  if $trial_level < 0
    if decision gt half
      let bracketed = 0
    end
  else
    if decision lt half
      let bracketed = 0
    end
  end
  destroy all
end

let step_count = 0
while step_count < 11
  let middle = (low + high) / 2
  alter vlevel dc = $&middle
  tran 10p 125n 0 20p
  let decision = v(q)[length(v(q)) - 1]
  let half = v(vdd)[0] / 2
  if decision gt half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step_count = step_count + 1
end
let trip = (low + high) / 2

* DECISIONS ABOUT THE TRIP POINT
* The first evaluation only sets the latch from its operating point. q rises on +0.1 mV and falls
* on -0.1 mV, and a wrong or missing decision leaves its measure failed, which voids the run.
alter vkick_on dc = 0
alter vswing dc = 100u
alter vlevel dc = $&trip
tran 10p 375n 0 20p
let half = v(vdd)[0] / 2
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

if bracketed = 1
  let latch_offset_mv = 1e3 * trip
  let latch_offset_magnitude_mv = abs(latch_offset_mv)
  echo "latch_offset_mv = $&latch_offset_mv"
  echo "latch_offset_magnitude_mv = $&latch_offset_magnitude_mv"
else
  echo "trip point outside +-10 mV"
end
.endc
.end
