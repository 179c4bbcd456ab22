input load: each input's load while tracking and the charge it takes back at the sampling instant

* SUPPLIES AND TAPS
vsupply vdd 0 {vdd}
vreference vref_s 0 {vref}
rreference vref_s vref 50
xtaps vref vdd 0 vcm vlsb vbias 0 vcm_divider

* INPUTS
* Each pin is driven straight for the AC load and through the bench's 100 ohm for the kickback.
* level sets the P input, and the N input takes its complement about the common mode.
.param level = 0.6
vinp_source source_p 0 dc {level} ac 1
vinn_source source_n 0 dc {1.2 - level} ac 0
rinp source_p vinp {resistance}
rinn source_n vinn {resistance}
.param resistance = 1m

* CONTROLS
* Tracking until the AC runs end. In the transient the top switch opens at 10 ns and the sampling
* switches at 41.25 ns, where drive rises and the plates take the first trial, as in cycles 4 and 5.
vreset sample_top 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vtrack track 0 pwl(0 {vdd} 41.25n {vdd} 41.45n 0)
vdrive drive 0 pwl(0 0 41.25n 0 41.45n {vdd})
vtrial trial 0 pwl(0 0 41.25n 0 41.45n {vdd})
vcomplement complement 0 pwl(0 {vdd} 41.25n {vdd} 41.45n 0)
vhigh high 0 {vdd}

* ARRAY AND RESET
xarray top_p top_n lsb_p lsb_n
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 0 cdac_array
xreset top_p top_n lsb_p lsb_n vcm vlsb vref sample_top vdd 0 top_switch
cwire_top_p top_p 0 10f
cwire_top_n top_n 0 10f
cwire_lsb_p lsb_p 0 0.5f
cwire_lsb_n lsb_n 0 0.5f

* LSB SECTION HELD
* P plates at vss and N plates at vref, their code-0 state while tracking.
xdrive_p0 0 high p0 vref vdd 0 bottom_plate_driver units=1
xdrive_p1 0 high p1 vref vdd 0 bottom_plate_driver units=1
xdrive_p2 0 high p2 vref vdd 0 bottom_plate_driver units=2
xdrive_p3 0 high p3 vref vdd 0 bottom_plate_driver units=4
xdrive_n0 high high n0 vref vdd 0 bottom_plate_driver units=1
xdrive_n1 high high n1 vref vdd 0 bottom_plate_driver units=1
xdrive_n2 high high n2 vref vdd 0 bottom_plate_driver units=2
xdrive_n3 high high n3 vref vdd 0 bottom_plate_driver units=4

* MSB SECTION TRACKING
* The first trial puts P9 and S5 of the P array at vref and the rest of the N array there. U goes
* to vss on both arrays.
xsample_p4 vinp p4 track vdd 0 sample_switch units=1
xsample_p5 vinp p5 track vdd 0 sample_switch units=1
xsample_p6 vinp p6 track vdd 0 sample_switch units=1
xsample_p7 vinp p7 track vdd 0 sample_switch units=2
xsample_p8 vinp p8 track vdd 0 sample_switch units=2
xsample_p9 vinp p9 track vdd 0 sample_switch units=4
xsample_p10 vinp p10 track vdd 0 sample_switch units=4
xsample_p11 vinp p11 track vdd 0 sample_switch units=8
xsample_p12 vinp p12 track vdd 0 sample_switch units=8
xsample_p13 vinp p13 track vdd 0 sample_switch units=16
xsample_p14 vinp p14 track vdd 0 sample_switch units=16
xsample_p15 vinp p15 track vdd 0 sample_switch units=32
xsample_p16 vinp p16 track vdd 0 sample_switch units=32
xsample_p17 vinp p17 track vdd 0 sample_switch units=1
xsample_n4 vinn n4 track vdd 0 sample_switch units=1
xsample_n5 vinn n5 track vdd 0 sample_switch units=1
xsample_n6 vinn n6 track vdd 0 sample_switch units=1
xsample_n7 vinn n7 track vdd 0 sample_switch units=2
xsample_n8 vinn n8 track vdd 0 sample_switch units=2
xsample_n9 vinn n9 track vdd 0 sample_switch units=4
xsample_n10 vinn n10 track vdd 0 sample_switch units=4
xsample_n11 vinn n11 track vdd 0 sample_switch units=8
xsample_n12 vinn n12 track vdd 0 sample_switch units=8
xsample_n13 vinn n13 track vdd 0 sample_switch units=16
xsample_n14 vinn n14 track vdd 0 sample_switch units=16
xsample_n15 vinn n15 track vdd 0 sample_switch units=32
xsample_n16 vinn n16 track vdd 0 sample_switch units=32
xsample_n17 vinn n17 track vdd 0 sample_switch units=1
xdrive_p4 0 drive p4 vref vdd 0 bottom_plate_driver units=1
xdrive_p5 0 drive p5 vref vdd 0 bottom_plate_driver units=1
xdrive_p6 0 drive p6 vref vdd 0 bottom_plate_driver units=1
xdrive_p7 0 drive p7 vref vdd 0 bottom_plate_driver units=2
xdrive_p8 0 drive p8 vref vdd 0 bottom_plate_driver units=2
xdrive_p9 0 drive p9 vref vdd 0 bottom_plate_driver units=4
xdrive_p10 0 drive p10 vref vdd 0 bottom_plate_driver units=4
xdrive_p11 0 drive p11 vref vdd 0 bottom_plate_driver units=8
xdrive_p12 0 drive p12 vref vdd 0 bottom_plate_driver units=8
xdrive_p13 0 drive p13 vref vdd 0 bottom_plate_driver units=16
xdrive_p14 0 drive p14 vref vdd 0 bottom_plate_driver units=16
xdrive_p15 trial drive p15 vref vdd 0 bottom_plate_driver units=32
xdrive_p16 trial drive p16 vref vdd 0 bottom_plate_driver units=32
xdrive_p17 0 drive p17 vref vdd 0 bottom_plate_driver units=1
xdrive_n4 trial drive n4 vref vdd 0 bottom_plate_driver units=1
xdrive_n5 trial drive n5 vref vdd 0 bottom_plate_driver units=1
xdrive_n6 trial drive n6 vref vdd 0 bottom_plate_driver units=1
xdrive_n7 trial drive n7 vref vdd 0 bottom_plate_driver units=2
xdrive_n8 trial drive n8 vref vdd 0 bottom_plate_driver units=2
xdrive_n9 trial drive n9 vref vdd 0 bottom_plate_driver units=4
xdrive_n10 trial drive n10 vref vdd 0 bottom_plate_driver units=4
xdrive_n11 trial drive n11 vref vdd 0 bottom_plate_driver units=8
xdrive_n12 trial drive n12 vref vdd 0 bottom_plate_driver units=8
xdrive_n13 trial drive n13 vref vdd 0 bottom_plate_driver units=16
xdrive_n14 trial drive n14 vref vdd 0 bottom_plate_driver units=16
xdrive_n15 complement drive n15 vref vdd 0 bottom_plate_driver units=32
xdrive_n16 complement drive n16 vref vdd 0 bottom_plate_driver units=32
xdrive_n17 0 drive n17 vref vdd 0 bottom_plate_driver units=1

* PREAMPLIFIER
xpreamp top_n top_p pre_p pre_n vbias sample_top vdd 0 0 preamp

.options reltol=1e-4

.control
let p_pf = 0
let n_pf = 0
let p_0v2 = 0
let p_0v6 = 0
let p_1v0 = 0
let n_0v2 = 0
let n_0v6 = 0
let n_1v0 = 0
let top_p_fc = 0
let top_n_fc = 0
let switch_p_fc = 0
let switch_n_fc = 0
let top_worst = 0
let switch_worst = 0
let larger = 0

let frequency = 1e6
let p_max = 0
let n_max = 0
let p_max_level = 0
let n_max_level = 0
let top_max = 0
let switch_max = 0

* LOAD WHILE TRACKING
* 1 MHz lies far below every switch's corner, so the imaginary part of the current is the load.
foreach value 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2
  alterparam level = $value
  reset
  alter @vinp_source[acmag] = 1
  alter @vinn_source[acmag] = 0
  ac lin 1 $&frequency $&frequency
  let p_pf = -1e12 * imag(i(vinp_source)) / (2 * pi * frequency)
  destroy all
  alter @vinp_source[acmag] = 0
  alter @vinn_source[acmag] = 1
  ac lin 1 $&frequency $&frequency
  let n_pf = -1e12 * imag(i(vinn_source)) / (2 * pi * frequency)
  destroy all
  echo "level $value V: P input $&p_pf pF, N input at 1.2 - level $&n_pf pF"
  * Comparisons of vectors read false after reset, so the running maxima are kept with abs().
  let larger = ((p_pf - p_max) + abs(p_pf - p_max)) / (2 * abs(p_pf - p_max) + 1e-30)
  let p_max_level = larger * $value + (1 - larger) * p_max_level
  let p_max = ((p_max + p_pf) + abs(p_max - p_pf)) / 2
  let larger = ((n_pf - n_max) + abs(n_pf - n_max)) / (2 * abs(n_pf - n_max) + 1e-30)
  let n_max_level = larger * (1.2 - $value) + (1 - larger) * n_max_level
  let n_max = ((n_max + n_pf) + abs(n_max - n_pf)) / 2
  if $value = 0.2
    let p_0v2 = p_pf
    let n_1v0 = n_pf
  end
  if $value = 0.6
    let p_0v6 = p_pf
    let n_0v6 = n_pf
  end
  if $value = 1.0
    let p_1v0 = p_pf
    let n_0v2 = n_pf
  end
end
echo "capacitance_p_0v2_pf = $&p_0v2"
echo "capacitance_p_0v6_pf = $&p_0v6"
echo "capacitance_p_1v0_pf = $&p_1v0"
echo "capacitance_n_0v2_pf = $&n_0v2"
echo "capacitance_n_0v6_pf = $&n_0v6"
echo "capacitance_n_1v0_pf = $&n_1v0"
echo "capacitance_p_max_pf = $&p_max"
echo "capacitance_p_max_level_v = $&p_max_level"
echo "capacitance_n_max_pf = $&n_max"
echo "capacitance_n_max_level_v = $&n_max_level"
let capacitance_max_pf = max(p_max, n_max)
echo "capacitance_max_pf = $&capacitance_max_pf"

* KICKBACK
* Charge that each input pushes back into its 100 ohm source, positive into the source: first when
* the top switch opens, then when the sampling switches open and the plates take the first trial.
alterparam resistance = 100
foreach value 0.2 0.6 1.0
  alterparam level = $value
  reset
  save i(vinp_source) i(vinn_source)
  tran 20p 80n 0 50p
  meas tran charge_top_p integ i(vinp_source) from=5n to=40n
  meas tran charge_top_n integ i(vinn_source) from=5n to=40n
  meas tran charge_switch_p integ i(vinp_source) from=40n to=80n
  meas tran charge_switch_n integ i(vinn_source) from=40n to=80n
  let top_p_fc = 1e15 * charge_top_p
  let top_n_fc = 1e15 * charge_top_n
  let switch_p_fc = 1e15 * charge_switch_p
  let switch_n_fc = 1e15 * charge_switch_n
  echo "level $value V: top switch $&top_p_fc fC (P) $&top_n_fc fC (N), sampling switches $&switch_p_fc fC (P) $&switch_n_fc fC (N)"
  let top_worst = max(abs(top_p_fc), abs(top_n_fc))
  let switch_worst = max(abs(switch_p_fc), abs(switch_n_fc))
  let top_max = ((top_max + top_worst) + abs(top_max - top_worst)) / 2
  let switch_max = ((switch_max + switch_worst) + abs(switch_max - switch_worst)) / 2
  if $value = 0.6
    echo "kickback_top_0v6_fc = $&top_p_fc"
    echo "kickback_switch_0v6_fc = $&switch_p_fc"
  end
  destroy all
end
echo "kickback_top_max_fc = $&top_max"
echo "kickback_switch_max_fc = $&switch_max"
.endc
.end
