comparator noise: preamplifier .noise over the latch window and latch integration noise

* SUPPLIES AND TAPS
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
xtaps vref vdd 0 vcm vlsb vbias 0 vcm_divider

* TOP PLATES
* One differential source drives both plates around the vcm tap through 100 ohm onto 1.2 pF.
vinput input 0 dc 0 ac 1
eplate_p source_p vcm input 0 0.5
eplate_n source_n vcm input 0 -0.5
rsource_p source_p top_p 100
rsource_n source_n top_n 100
carray_p top_p 0 1.2p
carray_n top_n 0 1.2p

* COMPARISON STATE
* The gate reset is open, as during a trial. Noiseless 1 Gohm conductances to vbias stand in for the
* charge held on the floating gates so that .op has a solution. Junction leakage pulls the gates
* 8 mV below vbias at 125 C through them, and their 265 Hz corner with the gate leaves the
* preamplifier's own output noise unchanged.
vsample sample_top 0 0
vclock comp_clk 0 pulse(0 {vdd} 2n 0.2n 0.2n 20n 40n 1)
ghold_p xpreamp.gate_p vbias xpreamp.gate_p vbias 1e-9
ghold_n xpreamp.gate_n vbias xpreamp.gate_n vbias 1e-9

* COMPARATOR
xpreamp top_p top_n pre_p pre_n vbias sample_top vdd 0 0 preamp
xlatch pre_p pre_n comp_clk q qb vdd 0 strongarm_latch

* LATCH DEVICE REPLICAS
* Extraction renumbers the latch's devices, so their gm and threshold are read from kit devices of
* the schematic's sizes in the deck. The input replica's terminals follow the input device's nodes
* through unity buffers, so it carries the same current and loads nothing.
eside_gate replica_gate 0 pre_p 0 1
eside_drain replica_drain 0 xlatch.node_p 0 1
eside_source replica_source 0 xlatch.tail 0 1
xinput_replica replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcross_replica vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* KLU has no .noise; this line overrides a solver chosen before it.
.options sparse

.control

* OPERATING POINT
op
let tail_vsd_v = v(vdd) - v(xpreamp.tail)
let regeneration_drop = abs(@m.xcross_replica.msky130_fd_pr__pfet_01v8[vth])
let kelvin = @rsource_p[temp] + 273.15
let half = v(vdd) / 2
let decide_level = v(vdd) - regeneration_drop
set kelvin_value = $&kelvin
set half_value = $&half
set decide_value = $&decide_level
echo "tail_vsd_v = $&tail_vsd_v"

* LATCH INTEGRATION
* The input pair integrates from the clock edge until the decide nodes have fallen one PMOS threshold,
* where the cross-coupled PMOS turn on and regeneration takes over; at -40 C (tt and ss) the balanced
* nodes settle above that level, and the window then ends 20 mV above their lowest point. The
* input-referred noise is 4kT*gamma / integral(gm dt) with gamma = 1: the drain noise of both
* devices against the charge the input moves over that window.
save v(xlatch.clock) v(xlatch.decide_p) v(xlatch.decide_n) @m.xinput_replica.msky130_fd_pr__nfet_01v8[gm]
tran 2p 12n 0 5p
let decide_common = (v(xlatch.decide_p) + v(xlatch.decide_n)) / 2
let decide_floor = vecmin(decide_common) + 0.02
let decide_end = ((decide_floor + $decide_value) + abs(decide_floor - $decide_value)) / 2
meas tran evaluation_start when v(xlatch.clock)=$half_value rise=1
meas tran integration_end when decide_common=$&decide_end fall=1
meas tran gm_time integ @m.xinput_replica.msky130_fd_pr__nfet_01v8[gm] from=$&evaluation_start to=$&integration_end
let integration_time = integration_end - evaluation_start
let latch_sigma = sqrt(4 * 1.380649e-23 * $kelvin_value / gm_time)
let latch_integration_ps = 1e12 * integration_time
let window_hz = 1 / (2 * integration_time)
set latch_sigma_value = $&latch_sigma
set window_value = $&window_hz
echo "latch_integration_ps = $&latch_integration_ps"

* PREAMPLIFIER NOISE
* The latch samples the preamplifier output through its integration window, an equivalent noise
* bandwidth of 1/(2T). The output spectrum already rolls off at the preamplifier pole, so integrating
* it up to 1/(2T) counts whichever of the two limits is lower. 250 Hz is about one bin of a
* 4096-sample record at 1 MS/s.
delete all
noise v(pre_p, pre_n) vinput dec 20 250 $window_value
setplot noise2
set output_noise_value = $&onoise_total

* GAIN FROM THE TOP PLATES
ac lin 1 1e6 1e6
let preamp_gain = abs(v(pre_p) - v(pre_n))
let window_mhz = 1e-6 * $window_value
echo "preamp_gain = $&preamp_gain"
echo "window_mhz = $&window_mhz"

* REFERRED TO THE TOP PLATES
let preamp_noise_mv = 1e3 * $output_noise_value / preamp_gain
let latch_noise_mv = 1e3 * $latch_sigma_value / preamp_gain
let input_noise_mv = sqrt(preamp_noise_mv^2 + latch_noise_mv^2)
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "latch_noise_mv = $&latch_noise_mv"
echo "input_noise_mv = $&input_noise_mv"
.endc
.end
