.subckt strongarm_latch in_p in_n clk q qb vdd vss

* CLOCK BUFFER
xclock1n clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: drives one inverter
xclock1p clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ 2x NMOS for mobility
xclock2n clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ drives the tail and four precharge gates
xclock2p clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ 2x NMOS for mobility

* INTEGRATION
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ as wide as one input device
xinput_p node_p in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ latch noise a quarter to a third of the preamp's
xinput_n node_n in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58  $ matches xinput_p

* REGENERATION
* in_p above in_n pulls node_p and then decide_p low first.
xcross_np decide_p decide_n node_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ half the input width: 0.5 mV decided in 3 ns at ss_cold
xcross_nn decide_n decide_p node_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches xcross_np
xcross_pp decide_p decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ as the NMOS pair; it only restores the high side
xcross_pn decide_n decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58  $ matches xcross_pp

* PRECHARGE
xprecharge_dp decide_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ nodes back to 90 % in 0.4 ns at ss_cold
xprecharge_dn decide_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ matches xprecharge_dp
xprecharge_np node_p clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ clears the last decision from the pair drains
xprecharge_nn node_n clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58  $ matches xprecharge_np

* DECISION BUFFERS
* Inverters isolate the decide nodes from the set-reset latch. Driving its gates directly, the latch
* output that was about to flip coupled back into its decide node and held the previous decision
* against 0.46 mV at ff_hot.
xbuffer_pn set_in decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: light load on decide_p
xbuffer_pp set_in decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ 2x NMOS for mobility
xbuffer_nn reset_in decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ mirrors xbuffer_pn
xbuffer_np reset_in decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26  $ mirrors xbuffer_pp

* SET-RESET LATCH
* set_in high (decide_p low) sets q, reset_in high sets qb, and both low through precharge hold the state.
xq_n1 q reset_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: parallel NOR device
xq_n2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ minimum: parallel NOR device
xq_p1 q_mid reset_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ 4x NMOS: series pair at 2x mobility
xq_p2 q qb q_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ 4x NMOS: series pair at 2x mobility
xqb_n1 qb set_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ mirrors xq_n1
xqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42  $ mirrors xq_n2
xqb_p1 qb_mid set_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ mirrors xq_p1
xqb_p2 qb q qb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94  $ mirrors xq_p2

.ends strongarm_latch
