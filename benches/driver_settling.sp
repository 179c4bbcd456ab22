bottom_plate_driver settling of a 32-unit and a 1-unit plate

* SOURCES
* Each driver has its own ideal reference; the 50 ohm reference source is the converter bench's.
vdd vdd 0 {vdd}
vref_large ref_large 0 {vref}
vref_small ref_small 0 {vref}
vsel sel 0 pulse(0 {vdd} 5n 0.2n 0.2n 49.8n 200n)
vinput input 0 0.6
vtrack track 0 0
vtop top_bias 0 0.6

.csparam reference={vref}

* 32-UNIT PLATE
* The 1.2 pF stands for the rest of the array, whose plates are held; 10 Gohm gives the top node a DC level.
xdrive_large sel vdd plate_large ref_large vdd 0 bottom_plate_driver units=32
xswitch_large input plate_large track vdd 0 sample_switch units=32
xcap_large_0 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_1 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_2 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_3 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_4 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_5 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_6 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_7 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_8 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_9 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_10 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_11 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_12 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_13 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_14 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_15 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_16 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_17 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_18 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_19 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_20 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_21 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_22 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_23 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_24 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_25 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_26 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_27 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_28 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_29 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_30 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcap_large_31 top_large plate_large sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cload_large top_large 0 1.2p
rbias_large top_large top_bias 10g

* 1-UNIT PLATE
xdrive_small sel vdd plate_small ref_small vdd 0 bottom_plate_driver units=1
xswitch_small input plate_small track vdd 0 sample_switch units=1
xcap_small_0 top_small plate_small sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cload_small top_small 0 1.2p
rbias_small top_small top_bias 10g

* THRESHOLDS OF THIS CORNER
* Each is the gate-source voltage of a W/L 7/0.15 diode at 3 uA, with source and body tied:
* 0.58 V for the NMOS and 0.67 V for the PMOS at tt.
ithreshold_n vdd threshold_n 3u
xthreshold_n threshold_n threshold_n 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
xthreshold_p threshold_p threshold_p vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 as=2.03 ad=2.03 ps=14.58 pd=14.58
ithreshold_p threshold_p 0 3u

* SETTLING ERRORS
berror_large_high error_large_high 0 v=abs(v(plate_large) - v(ref_large))
berror_large_low error_large_low 0 v=abs(v(plate_large))
berror_small_high error_small_high 0 v=abs(v(plate_small) - v(ref_small))
berror_small_low error_small_low 0 v=abs(v(plate_small))

* Tight tolerances: the settling limit is 0.12 mV.
.options reltol=1e-5 vntol=1e-8
.control
save vdd threshold_n threshold_p plate_large plate_small error_large_high error_large_low error_small_high error_small_low
save xdrive_large.gate_p xdrive_large.gate_n xdrive_small.gate_p xdrive_small.gate_n
save @m.xdrive_large.xout_n.msky130_fd_pr__nfet_01v8[id] @m.xdrive_small.xout_n.msky130_fd_pr__nfet_01v8[id]
save @m.xdrive_large.xout_p.msky130_fd_pr__pfet_01v8[id] @m.xdrive_small.xout_p.msky130_fd_pr__pfet_01v8[id]
tran 10p 105n 0 20p

* SETTLING TO 1E-4 OF THE STEP
let limit = 1.2e-4
meas tran up_large when v(error_large_high)=limit fall=last from=5n to=55n
meas tran down_large when v(error_large_low)=limit fall=last from=55n to=105n
meas tran up_small when v(error_small_high)=limit fall=last from=5n to=55n
meas tran down_small when v(error_small_low)=limit fall=last from=55n to=105n
let settle_up_units32_ns = (up_large - 5n)*1e9
let settle_down_units32_ns = (down_large - 55n)*1e9
let settle_up_units1_ns = (up_small - 5n)*1e9
let settle_down_units1_ns = (down_small - 55n)*1e9
let settle_ns = settle_up_units32_ns
if settle_down_units32_ns > settle_ns
  let settle_ns = settle_down_units32_ns
end
if settle_up_units1_ns > settle_ns
  let settle_ns = settle_up_units1_ns
end
if settle_down_units1_ns > settle_ns
  let settle_ns = settle_down_units1_ns
end

* BREAK BEFORE MAKE
* Gap from the off-going gate crossing its threshold to the on-going gate crossing its own.
let vtn = v(threshold_n)[0]
let vtp = v(vdd)[0] - v(threshold_p)[0]
let pmos_on_level = reference - vtp
meas tran n_off_up_large when v(xdrive_large.gate_n)=vtn fall=1 from=5n
meas tran p_on_up_large when v(xdrive_large.gate_p)=pmos_on_level fall=1 from=5n
meas tran p_off_down_large when v(xdrive_large.gate_p)=pmos_on_level rise=1 from=55n
meas tran n_on_down_large when v(xdrive_large.gate_n)=vtn rise=1 from=55n
meas tran n_off_up_small when v(xdrive_small.gate_n)=vtn fall=1 from=5n
meas tran p_on_up_small when v(xdrive_small.gate_p)=pmos_on_level fall=1 from=5n
meas tran p_off_down_small when v(xdrive_small.gate_p)=pmos_on_level rise=1 from=55n
meas tran n_on_down_small when v(xdrive_small.gate_n)=vtn rise=1 from=55n
let bbm_up_units32_ns = (p_on_up_large - n_off_up_large)*1e9
let bbm_down_units32_ns = (n_on_down_large - p_off_down_large)*1e9
let bbm_up_units1_ns = (p_on_up_small - n_off_up_small)*1e9
let bbm_down_units1_ns = (n_on_down_small - p_off_down_small)*1e9
let bbm_gap_ns = bbm_up_units32_ns
if bbm_down_units32_ns < bbm_gap_ns
  let bbm_gap_ns = bbm_down_units32_ns
end
if bbm_up_units1_ns < bbm_gap_ns
  let bbm_gap_ns = bbm_up_units1_ns
end
if bbm_down_units1_ns < bbm_gap_ns
  let bbm_gap_ns = bbm_down_units1_ns
end

* SHOOT-THROUGH
* Channel current through both output devices at once: the smaller of the two.
let p_large = abs(@m.xdrive_large.xout_p.msky130_fd_pr__pfet_01v8[id])
let n_large = abs(@m.xdrive_large.xout_n.msky130_fd_pr__nfet_01v8[id])
let p_small = abs(@m.xdrive_small.xout_p.msky130_fd_pr__pfet_01v8[id])
let n_small = abs(@m.xdrive_small.xout_n.msky130_fd_pr__nfet_01v8[id])
let through_large = (p_large + n_large - abs(p_large - n_large))/2
let through_small = (p_small + n_small - abs(p_small - n_small))/2
let shoot_through_units32_ua = vecmax(through_large)*1e6
let shoot_through_units1_ua = vecmax(through_small)*1e6

print settle_up_units32_ns settle_down_units32_ns settle_up_units1_ns settle_down_units1_ns
print bbm_up_units32_ns bbm_down_units32_ns bbm_up_units1_ns bbm_down_units1_ns
print shoot_through_units32_ua shoot_through_units1_ua
let threshold_n_v = vtn
let threshold_p_v = vtp
print threshold_n_v threshold_p_v
print settle_ns bbm_gap_ns
.endc
.end
