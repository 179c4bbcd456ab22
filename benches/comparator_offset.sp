comparator offset: trip point of preamp and latch found by a binary search on this sample

* SUPPLIES AND TAPS
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xtaps vref vdd 0 vcm vlsb vbias 0 vcm_divider

* TOP PLATES
* As in a first trial: the plates sit at vcm while the gates are reset, then move apart by the
* trial level through 1.5 kohm onto 1.2 pF, which settles like the bottom-plate drivers.
* planted_mv moves the P plate that much further in every trial, so the trip point must then move
* by -planted_mv; a shift present during the reset would be stored on the coupling capacitor.
.param planted_mv = 0
vtrial level 0 dc 0
vplanted planted 0 dc {planted_mv * 1e-3}
vstep step 0 pwl(0 0 51.25n 0 51.45n 1)
bplate_p drive_p 0 v = v(vcm) + (v(level) / 2 + v(planted)) * v(step)
bplate_n drive_n 0 v = v(vcm) - v(level) * v(step) / 2
rdrive_p drive_p top_p 1.5k
rdrive_n drive_n top_n 1.5k
carray_p top_p 0 1.2p
carray_n top_n 0 1.2p

* CONTROL
* sample_top falls one half cycle before the trial and the latch fires one half cycle after it.
vsample sample_top 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vclock comp_clk 0 pulse(0 {vdd} 82.5n 0.2n 0.2n 31.05n 62.5n 1)

* COMPARATOR
xpreamp top_p top_n pre_p pre_n vbias sample_top vdd 0 0 preamp
xlatch pre_p pre_n comp_clk q qb vdd 0 strongarm_latch

.options reltol=1e-6 method=gear
.control
save q vdd
let planted_level = @vplanted[dc]
let passes = 1
if planted_level ne 0
  let passes = 2
end
let pass = 0
let bracketed = 1

* SEARCHES
* The first search runs as planted. With a planted shift a second one runs without it, so that the
* shift is read against this layout's own trip point.
while pass < passes
  if pass = 1
    alter vplanted dc = 0
  end
  let low = -20m
  let high = 20m

  * ENDS OF THE RANGE
  * q must be low at the lowest level and high at the highest, or the trip point lies outside.
  foreach level -20m 20m
    alter vtrial dc = $level
    tran 20p 113n 0 50p
    let decision = v(q)[length(v(q)) - 1]
    let half = v(vdd)[0] / 2
    if $level < 0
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

  * BINARY SEARCH
  * Fourteen halvings of 40 mV leave 2.4 uV.
  let step_count = 0
  while step_count < 14
    let middle = (low + high) / 2
    alter vtrial dc = $&middle
    tran 20p 113n 0 50p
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

  if pass = 0
    let offset_mv = 1e3 * (low + high) / 2
  else
    let reference_mv = 1e3 * (low + high) / 2
  end
  let pass = pass + 1
end

if bracketed = 1
  let offset_magnitude_mv = abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_magnitude_mv = $&offset_magnitude_mv"
  if passes = 2
    let planted_shift_mv = offset_mv - reference_mv
    echo "planted_shift_mv = $&planted_shift_mv"
  end
else
  echo "trip point outside +-20 mV"
end
.endc
.end
