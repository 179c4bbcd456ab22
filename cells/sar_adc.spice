.subckt sar_adc
+ vdd vss vref vinp vinn clk rst_n code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 valid trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9
+ trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37
+ trim38 trim39 trim40 trim41 trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51
+ trim52 trim53 trim54 trim55 trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65
+ trim66 trim67 trim68 trim69 trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79
+ trim80 trim81 trim82 trim83 trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93
+ trim94 trim95 trim96 trim97 trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107
+ trim108 trim109 trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 trim119 trim120 trim121
+ trim122 trim123 trim124 trim125 trim126 trim127 trim128 trim129 trim_load test_mode test_a0 test_a1 test_a2 test_a3
+ test_a4 test_a5 test_a6 test_a7 test_a8 test_a9 test_a10 test_a11 test_a12 test_a13 test_a14 test_a15 test_a16 test_a17
+ test_b0 test_b1 test_b2 test_b3 test_b4 test_b5 test_b6 test_b7 test_b8 test_b9 test_b10 test_b11 test_b12 test_b13
+ test_b14 test_b15 test_b16 test_b17 test_search0 test_search1 test_search2 test_search3 test_search4 test_search5 test_search6 test_search7 test_search8 test_search9
+ test_search10 test_search11 test_search12 test_search13 test_search14 test_search15 test_search16 test_search17 sleep

* BIAS TAPS
xtaps vref vdd vss vcm vlsb vbias power_down vcm_divider

* CAPACITOR ARRAY AND RESET
xarray top_p top_n lsb_p lsb_n
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 vss cdac_array
xreset top_p top_n lsb_p lsb_n vcm vlsb vref sample_top vdd vss top_switch

* SAMPLING SWITCHES, P ARRAY
xsample_p4 vinp p4 track vdd vss sample_switch units=1
xsample_p5 vinp p5 track vdd vss sample_switch units=1
xsample_p6 vinp p6 track vdd vss sample_switch units=1
xsample_p7 vinp p7 track vdd vss sample_switch units=2
xsample_p8 vinp p8 track vdd vss sample_switch units=2
xsample_p9 vinp p9 track vdd vss sample_switch units=4
xsample_p10 vinp p10 track vdd vss sample_switch units=4
xsample_p11 vinp p11 track vdd vss sample_switch units=8
xsample_p12 vinp p12 track vdd vss sample_switch units=8
xsample_p13 vinp p13 track vdd vss sample_switch units=16
xsample_p14 vinp p14 track vdd vss sample_switch units=16
xsample_p15 vinp p15 track vdd vss sample_switch units=32
xsample_p16 vinp p16 track vdd vss sample_switch units=32
xsample_p17 vinp p17 track vdd vss sample_switch units=1

* SAMPLING SWITCHES, N ARRAY
xsample_n4 vinn n4 track vdd vss sample_switch units=1
xsample_n5 vinn n5 track vdd vss sample_switch units=1
xsample_n6 vinn n6 track vdd vss sample_switch units=1
xsample_n7 vinn n7 track vdd vss sample_switch units=2
xsample_n8 vinn n8 track vdd vss sample_switch units=2
xsample_n9 vinn n9 track vdd vss sample_switch units=4
xsample_n10 vinn n10 track vdd vss sample_switch units=4
xsample_n11 vinn n11 track vdd vss sample_switch units=8
xsample_n12 vinn n12 track vdd vss sample_switch units=8
xsample_n13 vinn n13 track vdd vss sample_switch units=16
xsample_n14 vinn n14 track vdd vss sample_switch units=16
xsample_n15 vinn n15 track vdd vss sample_switch units=32
xsample_n16 vinn n16 track vdd vss sample_switch units=32
xsample_n17 vinn n17 track vdd vss sample_switch units=1

* BOTTOM-PLATE DRIVERS, P ARRAY
xdrive_p0 dp0 vdd p0 vref vdd vss bottom_plate_driver units=1
xdrive_p1 dp1 vdd p1 vref vdd vss bottom_plate_driver units=1
xdrive_p2 dp2 vdd p2 vref vdd vss bottom_plate_driver units=2
xdrive_p3 dp3 vdd p3 vref vdd vss bottom_plate_driver units=4
xdrive_p4 dp4 drive p4 vref vdd vss bottom_plate_driver units=1
xdrive_p5 dp5 drive p5 vref vdd vss bottom_plate_driver units=1
xdrive_p6 dp6 drive p6 vref vdd vss bottom_plate_driver units=1
xdrive_p7 dp7 drive p7 vref vdd vss bottom_plate_driver units=2
xdrive_p8 dp8 drive p8 vref vdd vss bottom_plate_driver units=2
xdrive_p9 dp9 drive p9 vref vdd vss bottom_plate_driver units=4
xdrive_p10 dp10 drive p10 vref vdd vss bottom_plate_driver units=4
xdrive_p11 dp11 drive p11 vref vdd vss bottom_plate_driver units=8
xdrive_p12 dp12 drive p12 vref vdd vss bottom_plate_driver units=8
xdrive_p13 dp13 drive p13 vref vdd vss bottom_plate_driver units=16
xdrive_p14 dp14 drive p14 vref vdd vss bottom_plate_driver units=16
xdrive_p15 dp15 drive p15 vref vdd vss bottom_plate_driver units=32
xdrive_p16 dp16 drive p16 vref vdd vss bottom_plate_driver units=32
xdrive_p17 dp17 drive p17 vref vdd vss bottom_plate_driver units=1

* BOTTOM-PLATE DRIVERS, N ARRAY
xdrive_n0 dn0 vdd n0 vref vdd vss bottom_plate_driver units=1
xdrive_n1 dn1 vdd n1 vref vdd vss bottom_plate_driver units=1
xdrive_n2 dn2 vdd n2 vref vdd vss bottom_plate_driver units=2
xdrive_n3 dn3 vdd n3 vref vdd vss bottom_plate_driver units=4
xdrive_n4 dn4 drive n4 vref vdd vss bottom_plate_driver units=1
xdrive_n5 dn5 drive n5 vref vdd vss bottom_plate_driver units=1
xdrive_n6 dn6 drive n6 vref vdd vss bottom_plate_driver units=1
xdrive_n7 dn7 drive n7 vref vdd vss bottom_plate_driver units=2
xdrive_n8 dn8 drive n8 vref vdd vss bottom_plate_driver units=2
xdrive_n9 dn9 drive n9 vref vdd vss bottom_plate_driver units=4
xdrive_n10 dn10 drive n10 vref vdd vss bottom_plate_driver units=4
xdrive_n11 dn11 drive n11 vref vdd vss bottom_plate_driver units=8
xdrive_n12 dn12 drive n12 vref vdd vss bottom_plate_driver units=8
xdrive_n13 dn13 drive n13 vref vdd vss bottom_plate_driver units=16
xdrive_n14 dn14 drive n14 vref vdd vss bottom_plate_driver units=16
xdrive_n15 dn15 drive n15 vref vdd vss bottom_plate_driver units=32
xdrive_n16 dn16 drive n16 vref vdd vss bottom_plate_driver units=32
xdrive_n17 dn17 drive n17 vref vdd vss bottom_plate_driver units=1

* COMPARATOR
* The preamplifier's inputs are crossed so that q is high when top_n is above top_p, which is
* when the trial's DAC value lies below the input and the logic keeps the bit.
xpre top_n top_p pre_p pre_n vbias sample_top vdd vss power_down preamp
xlatch pre_p pre_n comp_clk comp comp_b vdd vss strongarm_latch

* WIRE LOADS
* Estimates for the routes between blocks. The array's own wiring comes with its extraction, so
* these hold only the runs from the array edge to the preamplifier and top_switch.
cwire_top_p top_p vss 10f
cwire_top_n top_n vss 10f
cwire_lsb_p lsb_p vss 0.5f
cwire_lsb_n lsb_n vss 0.5f
cwire_pre_p pre_p vss 3f
cwire_pre_n pre_n vss 3f
cwire_comp comp vss 2f

* LOGIC
* Inputs and outputs cross to the digital side through XSPICE bridges at half of vdd. Node lists
* run from the top bit of the wrapper's vectors down.
.model logic_threshold adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_edge dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
ainputs [
+ clk rst_n comp trim129 trim128 trim127 trim126 trim125 trim124 trim123 trim122 trim121
+ trim120 trim119 trim118 trim117 trim116 trim115 trim114 trim113 trim112 trim111 trim110 trim109
+ trim108 trim107 trim106 trim105 trim104 trim103 trim102 trim101 trim100 trim99 trim98 trim97
+ trim96 trim95 trim94 trim93 trim92 trim91 trim90 trim89 trim88 trim87 trim86 trim85
+ trim84 trim83 trim82 trim81 trim80 trim79 trim78 trim77 trim76 trim75 trim74 trim73
+ trim72 trim71 trim70 trim69 trim68 trim67 trim66 trim65 trim64 trim63 trim62 trim61
+ trim60 trim59 trim58 trim57 trim56 trim55 trim54 trim53 trim52 trim51 trim50 trim49
+ trim48 trim47 trim46 trim45 trim44 trim43 trim42 trim41 trim40 trim39 trim38 trim37
+ trim36 trim35 trim34 trim33 trim32 trim31 trim30 trim29 trim28 trim27 trim26 trim25
+ trim24 trim23 trim22 trim21 trim20 trim19 trim18 trim17 trim16 trim15 trim14 trim13
+ trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 trim_load test_mode test_a17 test_a16 test_a15 test_a14 test_a13 test_a12 test_a11 test_a10 test_a9
+ test_a8 test_a7 test_a6 test_a5 test_a4 test_a3 test_a2 test_a1 test_a0 test_b17 test_b16 test_b15
+ test_b14 test_b13 test_b12 test_b11 test_b10 test_b9 test_b8 test_b7 test_b6 test_b5 test_b4 test_b3
+ test_b2 test_b1 test_b0 test_search17 test_search16 test_search15 test_search14 test_search13 test_search12 test_search11 test_search10 test_search9
+ test_search8 test_search7 test_search6 test_search5 test_search4 test_search3 test_search2 test_search1 test_search0 sleep
+ ] [
+ d_clk d_rst_n d_comp d_trim129 d_trim128 d_trim127 d_trim126 d_trim125 d_trim124 d_trim123 d_trim122 d_trim121
+ d_trim120 d_trim119 d_trim118 d_trim117 d_trim116 d_trim115 d_trim114 d_trim113 d_trim112 d_trim111 d_trim110 d_trim109
+ d_trim108 d_trim107 d_trim106 d_trim105 d_trim104 d_trim103 d_trim102 d_trim101 d_trim100 d_trim99 d_trim98 d_trim97
+ d_trim96 d_trim95 d_trim94 d_trim93 d_trim92 d_trim91 d_trim90 d_trim89 d_trim88 d_trim87 d_trim86 d_trim85
+ d_trim84 d_trim83 d_trim82 d_trim81 d_trim80 d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73
+ d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61
+ d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49
+ d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37
+ d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25
+ d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13
+ d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_trim_load d_test_mode d_test_a17 d_test_a16 d_test_a15 d_test_a14 d_test_a13 d_test_a12 d_test_a11 d_test_a10 d_test_a9
+ d_test_a8 d_test_a7 d_test_a6 d_test_a5 d_test_a4 d_test_a3 d_test_a2 d_test_a1 d_test_a0 d_test_b17 d_test_b16 d_test_b15
+ d_test_b14 d_test_b13 d_test_b12 d_test_b11 d_test_b10 d_test_b9 d_test_b8 d_test_b7 d_test_b6 d_test_b5 d_test_b4 d_test_b3
+ d_test_b2 d_test_b1 d_test_b0 d_test_search17 d_test_search16 d_test_search15 d_test_search14 d_test_search13 d_test_search12 d_test_search11 d_test_search10 d_test_search9
+ d_test_search8 d_test_search7 d_test_search6 d_test_search5 d_test_search4 d_test_search3 d_test_search2 d_test_search1 d_test_search0 d_sleep
+ ] logic_threshold
alogic [
+ d_clk d_rst_n d_comp d_trim129 d_trim128 d_trim127 d_trim126 d_trim125 d_trim124 d_trim123 d_trim122 d_trim121
+ d_trim120 d_trim119 d_trim118 d_trim117 d_trim116 d_trim115 d_trim114 d_trim113 d_trim112 d_trim111 d_trim110 d_trim109
+ d_trim108 d_trim107 d_trim106 d_trim105 d_trim104 d_trim103 d_trim102 d_trim101 d_trim100 d_trim99 d_trim98 d_trim97
+ d_trim96 d_trim95 d_trim94 d_trim93 d_trim92 d_trim91 d_trim90 d_trim89 d_trim88 d_trim87 d_trim86 d_trim85
+ d_trim84 d_trim83 d_trim82 d_trim81 d_trim80 d_trim79 d_trim78 d_trim77 d_trim76 d_trim75 d_trim74 d_trim73
+ d_trim72 d_trim71 d_trim70 d_trim69 d_trim68 d_trim67 d_trim66 d_trim65 d_trim64 d_trim63 d_trim62 d_trim61
+ d_trim60 d_trim59 d_trim58 d_trim57 d_trim56 d_trim55 d_trim54 d_trim53 d_trim52 d_trim51 d_trim50 d_trim49
+ d_trim48 d_trim47 d_trim46 d_trim45 d_trim44 d_trim43 d_trim42 d_trim41 d_trim40 d_trim39 d_trim38 d_trim37
+ d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25
+ d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13
+ d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_trim_load d_test_mode d_test_a17 d_test_a16 d_test_a15 d_test_a14 d_test_a13 d_test_a12 d_test_a11 d_test_a10 d_test_a9
+ d_test_a8 d_test_a7 d_test_a6 d_test_a5 d_test_a4 d_test_a3 d_test_a2 d_test_a1 d_test_a0 d_test_b17 d_test_b16 d_test_b15
+ d_test_b14 d_test_b13 d_test_b12 d_test_b11 d_test_b10 d_test_b9 d_test_b8 d_test_b7 d_test_b6 d_test_b5 d_test_b4 d_test_b3
+ d_test_b2 d_test_b1 d_test_b0 d_test_search17 d_test_search16 d_test_search15 d_test_search14 d_test_search13 d_test_search12 d_test_search11 d_test_search10 d_test_search9
+ d_test_search8 d_test_search7 d_test_search6 d_test_search5 d_test_search4 d_test_search3 d_test_search2 d_test_search1 d_test_search0 d_sleep
+ ] [
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_dp17
+ d_dp16 d_dp15 d_dp14 d_dp13 d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5
+ d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn17 d_dn16 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11
+ d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_track
+ d_drive d_sample_top d_comp_clk d_power_down
+ ] sar_logic_image
aoutputs [
+ d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_dp17
+ d_dp16 d_dp15 d_dp14 d_dp13 d_dp12 d_dp11 d_dp10 d_dp9 d_dp8 d_dp7 d_dp6 d_dp5
+ d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn17 d_dn16 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11
+ d_dn10 d_dn9 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_track
+ d_drive d_sample_top d_comp_clk d_power_down
+ ] [
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid dp17
+ dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5
+ dp4 dp3 dp2 dp1 dp0 dn17 dn16 dn15 dn14 dn13 dn12 dn11
+ dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 track
+ drive sample_top comp_clk power_down
+ ] logic_edge
.ends sar_adc
