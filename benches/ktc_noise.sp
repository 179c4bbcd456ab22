ktc noise: sampled kT/C of the top plates and preamplifier gates at the gate-reset instant

* SUPPLIES AND TAPS
vsupply vdd 0 {vdd}
vreference vref_s 0 {vref}
rreference vref_s vref 50
xtaps vref vdd 0 vcm vlsb vbias 0 vcm_divider

* INPUTS AT COMMON MODE
vinput input 0 dc 0 ac 1
einput_p source_p common input 0 0.5
einput_n source_n common input 0 -0.5
vcommon common 0 0.6
rinput_p source_p vinp 100
rinput_n source_n vinn 100

* CONTROLS
* Tracking with the reset just released, the state just after sample_top falls.
vtrack track 0 {vdd}
vreset sample_top 0 0
vdrive drive 0 0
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
* Drivers sit in their off state beside each switch.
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
xdrive_p15 0 drive p15 vref vdd 0 bottom_plate_driver units=32
xdrive_p16 0 drive p16 vref vdd 0 bottom_plate_driver units=32
xdrive_p17 0 drive p17 vref vdd 0 bottom_plate_driver units=1
xdrive_n4 0 drive n4 vref vdd 0 bottom_plate_driver units=1
xdrive_n5 0 drive n5 vref vdd 0 bottom_plate_driver units=1
xdrive_n6 0 drive n6 vref vdd 0 bottom_plate_driver units=1
xdrive_n7 0 drive n7 vref vdd 0 bottom_plate_driver units=2
xdrive_n8 0 drive n8 vref vdd 0 bottom_plate_driver units=2
xdrive_n9 0 drive n9 vref vdd 0 bottom_plate_driver units=4
xdrive_n10 0 drive n10 vref vdd 0 bottom_plate_driver units=4
xdrive_n11 0 drive n11 vref vdd 0 bottom_plate_driver units=8
xdrive_n12 0 drive n12 vref vdd 0 bottom_plate_driver units=8
xdrive_n13 0 drive n13 vref vdd 0 bottom_plate_driver units=16
xdrive_n14 0 drive n14 vref vdd 0 bottom_plate_driver units=16
xdrive_n15 0 drive n15 vref vdd 0 bottom_plate_driver units=32
xdrive_n16 0 drive n16 vref vdd 0 bottom_plate_driver units=32
xdrive_n17 0 drive n17 vref vdd 0 bottom_plate_driver units=1

* PREAMPLIFIER
xpreamp top_n top_p pre_p pre_n vbias sample_top vdd 0 0 preamp
cwire_pre_p pre_p 0 3f
cwire_pre_n pre_n 0 3f

* GATE NODE PROBE
* Extraction renumbers the coupling MIMs, so the gate node is measured instead: a differential
* current into the gates with the top plates clamped to ground by capacitors that the second AC
* analysis switches in. Both are open in the operating point and in the first analysis.
iprobe_p 0 xpreamp.gate_p dc 0 ac 0
iprobe_n 0 xpreamp.gate_n dc 0 ac 0 180
cclamp_p top_p 0 1e-18
cclamp_n top_n 0 1e-18

* UNIT CAPACITOR OF THIS CORNER
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
vunit unit_top 0 0

.control

* RATIOS WITH THE RESET OPEN
* The top plates hold the sampled charge, so an input step reaches them scaled by the sampled
* units' share of the node, and the gates by the coupling divider.
op
ac lin 1 1e5 1e5
let input_to_top = abs(v(top_p) - v(top_n))
let top_to_gate = abs(v(xpreamp.gate_p) - v(xpreamp.gate_n)) / input_to_top

* NODE CAPACITANCES
* 128 units are sampled, so the top node follows from its ratio. The gate node is what the gate
* reset sees with the top plates held, as when it opens.
let unit = @c.xunit.c1[capacitance]
let top_node = 128 * unit / input_to_top
alter vinput acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter cclamp_p capacitance = 1
alter cclamp_n capacitance = 1
ac lin 1 1e5 1e5
let gate_probe = imag(1 / v(xpreamp.gate_p)) / (2 * pi * 1e5)
set gate_node_value = $&gate_probe
setplot ac1
let gate_node = $gate_node_value
let coupling = gate_node * top_to_gate
let kelvin = @rinput_p[temp] + 273.15
let boltzmann = 1.380649e-23

* SAMPLED NOISE
* Bottom-plate sampling freezes the charge when the top switch opens, so the top switch's kT/C on
* the whole node is what stays; the gate reset opens at the same edge and leaves its own kT/C.
* Both are differential, two switches each.
let ktc_top_mv = 1e3 * sqrt(2 * boltzmann * kelvin / top_node)
let ktc_gate_mv = 1e3 * sqrt(2 * boltzmann * kelvin / gate_node)
let ktc_input_mv = sqrt((ktc_top_mv / input_to_top)^2 + (ktc_gate_mv / (top_to_gate * input_to_top))^2)
let top_node_pf = 1e12 * top_node
let gate_node_pf = 1e12 * gate_node
echo "top_node_pf = $&top_node_pf"
echo "gate_node_pf = $&gate_node_pf"
let coupling_pf = 1e12 * coupling
echo "coupling_pf = $&coupling_pf"
echo "input_to_top = $&input_to_top"
echo "top_to_gate = $&top_to_gate"
echo "ktc_top_mv = $&ktc_top_mv"
echo "ktc_gate_mv = $&ktc_gate_mv"
echo "ktc_input_mv = $&ktc_input_mv"
.endc
.end
