preamp gain: small-signal differential gain from the top plates to the outputs, gate reset open

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* GATE BIAS REPLICA
* Built here from the same kit devices as the divider's replica, so that vbias follows vdd and the
* PMOS threshold at every corner without the divider in this configuration.
xreplica replica replica vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_top replica vbias 0 sky130_fd_pr__res_high_po w=0.35 l=128
xbias_bottom vbias 0 0 sky130_fd_pr__res_high_po w=0.35 l=314

* TOP PLATES
* A differential source drives both plates around vref/2 through 100 ohm onto 1.2 pF.
vcommon common 0 {vref / 2}
vinput input 0 dc 0 ac 1
eplate_p source_p common input 0 0.5
eplate_n source_n common input 0 -0.5
rsource_p source_p top_p 100
rsource_n source_n top_n 100
carray_p top_p 0 1.2p
carray_n top_n 0 1.2p

* COMPARISON STATE
* The gate reset is open, as during a trial. 1 Gohm conductances to vbias stand in for the charge
* held on the floating gates so that .op has a solution.
vreset reset 0 0
vsleep sleep 0 0
ghold_p xdut.gate_p vbias xdut.gate_p vbias 1e-9
ghold_n xdut.gate_n vbias xdut.gate_n vbias 1e-9

xdut top_p top_n out_p out_n vbias reset vdd 0 sleep preamp

.control
op
let vbias_v = v(vbias)
let tail_vsd_v = v(vdd) - v(xdut.tail)
echo "vbias_v = $&vbias_v"
echo "tail_vsd_v = $&tail_vsd_v"

* GAIN
* The real part keeps the sign, so a preamplifier whose out_p falls with in_p reads negative.
ac lin 1 1e6 1e6
let preamp_gain = real(v(out_p) - v(out_n))
echo "preamp_gain = $&preamp_gain"
.endc
.end
