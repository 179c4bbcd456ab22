.subckt bottom_plate_driver sel enable plate vref vdd vss units=1
.param wout_p={max(0.42, 0.3*units)} wout_n={max(0.42, 0.015*units)}
.param wgate_p={max(1, 0.1*units)}

* ENABLE INVERTER
xenable_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum
xenable_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ 2x for a balanced edge

* VREF GATE: NAND OF SEL AND ENABLE
* Gate drives are skewed: parallel devices turn an output device off fast, weak series ones turn it on late.
xgate_p_sel gate_p sel vdd vdd sky130_fd_pr__pfet_01v8 w={wgate_p} l=0.15 as={wgate_p*0.29} ad={wgate_p*0.29} ps={2*(wgate_p+0.29)} pd={2*(wgate_p+0.29)} $ 1/3 of the vref PMOS: it turns off first
xgate_p_enable gate_p enable vdd vdd sky130_fd_pr__pfet_01v8 w={wgate_p} l=0.15 as={wgate_p*0.29} ad={wgate_p*0.29} ps={2*(wgate_p+0.29)} pd={2*(wgate_p+0.29)} $ 1/3 of the vref PMOS: it turns off first
xgate_p_down gate_p sel stack_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, in series: vref PMOS on late
xgate_p_down_enable stack_p enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, in series: vref PMOS on late

* VSS GATE: NOR OF SEL AND ENABLE_B
xgate_n_sel gate_n sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong: vss NMOS off first
xgate_n_enable gate_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong: vss NMOS off first
xgate_n_up gate_n sel stack_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, in series: vss NMOS on late
xgate_n_up_enable stack_n enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long, in series: vss NMOS on late

* OUTPUT DEVICES
xout_p plate gate_p vref vdd sky130_fd_pr__pfet_01v8 w={wout_p} l=0.15 as={wout_p*0.29} ad={wout_p*0.29} ps={2*(wout_p+0.29)} pd={2*(wout_p+0.29)} $ 0.3 um a unit: 32 units to 1e-4 in 17 ns at ss_cold, 0.3 V overdrive
xout_n plate gate_n vss vss sky130_fd_pr__nfet_01v8 w={wout_n} l=0.15 as={wout_n*0.29} ad={wout_n*0.29} ps={2*(wout_n+0.29)} pd={2*(wout_n+0.29)} $ 0.015 um a unit: as slow as the vref PMOS at ss_cold, so a trial that moves plates both ways never dips a top plate below vss
.ends
