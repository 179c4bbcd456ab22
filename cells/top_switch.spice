.subckt top_switch top_p top_n lsb_p lsb_n vcm vlsb vref reset vdd vss

* INPUT INVERTERS
xinv_n reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: light load
xinv_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge
xbuf_n reset_buf reset_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ opens the top switches 0.25 ns after reset at ss_cold
xbuf_p reset_buf reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x for a balanced edge

* TOP PLATES TO VCM
* Both switches share one gate node and one size, so their charge injection is common mode.
xtop_p top_p reset_buf vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um: a 0.6 V kick on 1.95 pF settles to 60 uV in 11 ns at ss_cold
xtop_n top_n reset_buf vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to the P side

* LSB NODES
xlsb_p lsb_p reset_buf vlsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: its 0.3 fF junction counts in the bridge Cp
xlsb_n lsb_n reset_b vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum: its 0.3 fF junction counts in the bridge Cp
.ends
