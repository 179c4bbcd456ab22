switch distortion: the largest sampling switch pair sampling a near-Nyquist sine at 1 MS/s

* SUPPLIES
vsupply vdd 0 {vdd}
vreference vref 0 {vref}
vtop top 0 0.6

* INPUT
* 31/64 of the sample rate (484.4 kHz) at -0.2 dBFS, 0.586 V a side, through the converter's 100 ohm.
vinput_p source_p 0 sin(0.6 0.58635 484375 0 0 0)
vinput_n source_n 0 sin(0.6 -0.58635 484375 0 0 0)
rinput_p source_p vinp 100
rinput_n source_n vinn 100

* TRACK CLOCK
* Tracks for five cycles of 16 MHz and holds for eleven, as in a conversion; 50 ohm and 0.2 ns edges.
* The top plates stay on an ideal vcm here, because the sample is the plate voltage half a cycle
* before the switch opens, when the top switch opens and freezes the charge.
vtrack_source track_s 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 312.3n 1u)
rtrack track_s track 50
vdrive drive 0 0

* P COMPONENT
* P9 with its own 32 units, its switch and its driver in the off state.
xsample_p vinp plate_p track vdd 0 sample_switch units=32
xdrive_p 0 drive plate_p vref vdd 0 bottom_plate_driver units=32
xunit_p0 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p1 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p2 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p3 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p4 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p5 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p6 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p7 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p8 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p9 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p10 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p11 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p12 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p13 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p14 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p15 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p16 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p17 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p18 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p19 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p20 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p21 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p22 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p23 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p24 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p25 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p26 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p27 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p28 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p29 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p30 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_p31 top plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* N COMPONENT
xsample_n vinn plate_n track vdd 0 sample_switch units=32
xdrive_n 0 drive plate_n vref vdd 0 bottom_plate_driver units=32
xunit_n0 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n1 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n2 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n3 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n4 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n5 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n6 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n7 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n8 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n9 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n10 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n11 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n12 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n13 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n14 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n15 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n16 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n17 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n18 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n19 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n20 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n21 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n22 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n23 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n24 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n25 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n26 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n27 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n28 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n29 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n30 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit_n31 top plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
* The hold phase carries no signal, so a long step there costs nothing; 0.2 ns near each edge
* comes from the source breakpoints.
save v(track) v(plate_p) v(plate_n)
tran 1n 65.5u 0 2n
wrdata switch_distortion.table v(track) v(plate_p) v(plate_n)
.endc
.end
