.subckt sample_switch in plate track vdd vss units=1
.param wpass_n={7*units} wpass_p={11*units}
.param wstrong_n={max(0.42, 0.05*units)} wstrong_p={max(0.42, 0.1*units)} wweak={max(0.42, 0.03*units)}
.param wwell={max(0.42, 0.1*units)}

* INPUT INVERTERS
* Edges are slowed on purpose. The slow turn-on spreads the jump of each plate from its last
* trial to the input over several ns, and the 1 ns turn-off limits the gate kick into the input
* pin; both keep the input pin and the top plates within 0.1 V of the rails.
xinv_n track_b track vss vss sky130_fd_pr__nfet_01v8 w={wweak} l=0.5 as={wweak*0.29} ad={wweak*0.29} ps={2*(wweak+0.29)} pd={2*(wweak+0.29)} $ long: pass PMOS on in 2 ns at 32 units
xinv_p track_b track vdd vdd sky130_fd_pr__pfet_01v8 w={wstrong_p} l=0.15 as={wstrong_p*0.29} ad={wstrong_p*0.29} ps={2*(wstrong_p+0.29)} pd={2*(wstrong_p+0.29)} $ 0.1 um a unit: pass PMOS off in 1 ns
xbuf_n track_buf track_b vss vss sky130_fd_pr__nfet_01v8 w={wstrong_n} l=0.15 as={wstrong_n*0.29} ad={wstrong_n*0.29} ps={2*(wstrong_n+0.29)} pd={2*(wstrong_n+0.29)} $ 0.05 um a unit: pass NMOS off in 1.5 ns
xbuf_p track_buf track_b vdd vdd sky130_fd_pr__pfet_01v8 w={wweak} l=0.5 as={wweak*0.29} ad={wweak*0.29} ps={2*(wweak+0.29)} pd={2*(wweak+0.29)} $ long: pass NMOS on in 10 to 16 ns at 32 units

* TRANSMISSION GATE
xpass_n plate track_buf in vss sky130_fd_pr__nfet_01v8 w={wpass_n} l=0.15 as={wpass_n*0.29} ad={wpass_n*0.29} ps={2*(wpass_n+0.29)} pd={2*(wpass_n+0.29)} $ 7 um a unit: R*C 0.33 ns at ss_cold with 11 um PMOS
xpass_p plate track_b in well sky130_fd_pr__pfet_01v8 w={wpass_p} l=0.15 as={wpass_p*0.29} ad={wpass_p*0.29} ps={2*(wpass_p+0.29)} pd={2*(wpass_p+0.29)} $ 11 um a unit: lowest peak R for 18 um in total

* SWITCHED WELL
* The vdd switch sits in its own vdd well; in the shared well its source would forward-bias while tracking.
* Below the PMOS threshold the well lags a low input by up to 0.25 V, where the pass PMOS carries nothing anyway.
xwell_in well track_b in well sky130_fd_pr__pfet_01v8 w={wwell} l=0.15 as={wwell*0.29} ad={wwell*0.29} ps={2*(wwell+0.29)} pd={2*(wwell+0.29)} $ 0.1 um a unit: well charge only
xwell_vdd well track_buf vdd vdd sky130_fd_pr__pfet_01v8 w={wwell} l=0.15 as={wwell*0.29} ad={wwell*0.29} ps={2*(wwell+0.29)} pd={2*(wwell+0.29)} $ 0.1 um a unit: well charge only
.ends
