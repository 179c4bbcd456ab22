.subckt vcm_divider vref vdd vss vcm vlsb vbias sleep

* REFERENCE TAPS
xupper1 vref upper_mid vss sky130_fd_pr__res_high_po w=0.35 l=214  $ 214 kohm unit: 1.4 uA from vref at tt
xupper2 upper_mid vcm vss sky130_fd_pr__res_high_po w=0.35 l=214  $ unit
xmiddle vcm vlsb vss sky130_fd_pr__res_high_po w=0.35 l=214  $ unit
xlower vlsb vss vss sky130_fd_pr__res_high_po w=0.35 l=214  $ unit: vlsb at vref/4
* The kit draws a MIM at most 30 um on a side, so vcm's 31 um square is two halves of the same area.
xdecouple_vcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=21.92 l=21.92  $ 2 pF with its half: a 10 fC kick moves vcm 3.5 mV with the top plates on it
xdecouple_vcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=21.92 l=21.92  $ the other half
xdecouple_vlsb vlsb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: a 10 fC kick leaves 2 mV after 300 ns

* SLEEP BUFFER
xsleep1n sleep_b sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives one inverter
xsleep1p sleep_b sleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ l 0.5: off all through sleep, where l 0.15 leaks 0.15 uA at ff_hot
xsleep2n sleep_buf sleep_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives the header gate
xsleep2p sleep_buf sleep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ 2x NMOS for mobility

* GATE BIAS REPLICA
* The replica runs near the pair's current density, so the tail keeps the drop across xbias_top at
* every corner, and vbias follows vdd and the PMOS threshold: 0.49 V at ss_cold, 1.03 V at ff_hot.
* In sleep the header opens and the chain pulls vbias, and with it the preamplifier gates, to vss.
* A PMOS between the replica and the resistors would not pass the 0.7 V replica level at ss_cold.
xheader replica_supply sleep_buf vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.5 as=4.06 ad=4.06 ps=28.58 pd=28.58  $ l 0.5 against leakage in sleep, w 14 for about 2 mV of drop
xreplica replica replica replica_supply vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58  $ 1/10 of a pair device
xbias_top replica vbias vss sky130_fd_pr__res_high_po w=0.35 l=128  $ 128 kohm: 0.29 of (vdd - Vsg) left for the tail
xbias_bottom vbias vss vss sky130_fd_pr__res_high_po w=0.35 l=314  $ 313 kohm: gates stay above -0.05 V at ss_cold
xdecouple_vbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF: a 10 fC kick leaves 1.2 mV after 300 ns

.ends vcm_divider
