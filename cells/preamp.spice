.subckt preamp in_p in_n out_p out_n vbias reset vdd vss sleep

* RESET BUFFER
xreset1n reset_n reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives one inverter
xreset1p reset_n reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ 2x NMOS for mobility
xreset2n hold reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives two switch gates
xreset2p hold reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ 2x NMOS for mobility

* COUPLING
xcouple_p in_p gate_p sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ 0.5 pF: 0.8 of a small top-plate signal reaches the gate
xcouple_n in_n gate_n sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6  $ matches xcouple_p

* GATE RESET
xhold_p gate_p hold vbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum for injection: 9 kohm, 6 ns on the gate at ss_cold
xhold_n gate_n hold vbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ matches xhold_p so injection is common mode

* SLEEP INVERTER
xsleep_n awake sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: two static gates
xsleep_p awake sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ l 0.5: off all through sleep, where l 0.15 leaks 0.15 uA at ff_hot

* TAIL
* In sleep the reference resistor is cut from vss and the mirror gate is parked at vdd, so neither
* the reference device nor the tail conducts.
xreference bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 1/10 of the tail; l 1 keeps the ratio near 9 at low tail Vsd
xresistor bias reference_foot vss sky130_fd_pr__res_high_po w=0.35 l=110  $ 110 kohm: 6 uA reference, 53 uA tail at tt
xfoot reference_foot awake vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 8 um: at most 1.1 mV of drop, 0.1 % of the resistor's
xpark bias awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: only holds the mirror gate, no current once the reference is cut
xtail tail bias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 as=23.2 ad=23.2 ps=160.58 pd=160.58  $ W/L 80: Vdsat 0.09 V against 0.19 V Vsd at ss_cold

* INPUT PAIR
* The wells sit on the tail so that no body effect adds to the source-gate voltage at ss_cold.
* The drains are crossed so that out_p follows in_p.
xpair_p out_n gate_p tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.18 as=23.2 ad=23.2 ps=160.58 pd=160.58  $ wide for gm/Id; l 0.18 has half the gds of l 0.15
xpair_n out_p gate_n tail tail sky130_fd_pr__pfet_01v8 w=80 l=0.18 as=23.2 ad=23.2 ps=160.58 pd=160.58  $ matches xpair_p

* LOADS
* Cross-coupled devices at 3/4 of the diode width cancel most of the diode conductance. That gives a
* gain of 5 with the outputs one low Vgs above vss; plain diodes needed 1.4 V at ss and 125 C.
xdiode_p out_p out_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ holds the outputs near 0.75 V at every corner
xdiode_n out_n out_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches xdiode_p
xcross_p out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ 3/4 of the diode: gain 4.6 to 5.7, no hysteresis below 1
xcross_n out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ matches xcross_p

.ends preamp
