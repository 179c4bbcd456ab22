# skybisar

skybisar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130, meant for on-die rail and thermal telemetry in a processor or accelerator. Full scale is ±1.2 V differential at a 0.6 V common mode (1 LSB is 2.34 mV), with a 1.2 V reference, a 1.62 to 1.98 V supply and -40 to 125 C.

Its capacitor DAC carries a secondary set of components that overlaps the primary MSBs (binocular redundant sensing, after "A Bio-inspired Redundant Sensing Architecture", Nguyen, Xu and Yang, Section 4 and Appendices A to D). Production trim measures each MSB-section component against its predecessors and stores its error as a word. During a conversion the logic uses those words to pick, trial by trial, the assembly of components with the least stored mismatch.

## Block diagram

```
 vinp ─[sample_switch]─┐                                   vref (1.2 V, 50 ohm)
                       │ p[17:0]  ┌──────────────┐ top_p   ┌────────┐ pre_p ┌─────────────────┐ comp
 bottom_plate_driver ──┴─────────▶│ cdac_array   │────────▶│ preamp │──────▶│ strongarm_latch │──────┐
                       ┌─────────▶│ P and N      │────────▶│ (C_c)  │──────▶│ + SR latch      │      │
 vinn ─[sample_switch]─┘ n[17:0]  └──────────────┘ top_n   └────────┘ pre_n └─────────────────┘      │
                    top_switch: top plates to vcm, LSB nodes to vlsb and vref                         │
                    vcm_divider: vcm, vlsb from vref; vbias from a PMOS replica                       │
 sar_logic (SystemVerilog in d_cosim) ◀───────────────────────────────────────────────────────────────┘
   dp[17:0], dn[17:0], track, drive, sample_top, comp_clk ──▶ drivers, switches, latch
```

| Block | Cell | Job |
|---|---|---|
| Sampling switch | `sample_switch` | transmission gate with an n-well that follows the input while tracking, one per MSB component and U |
| Bottom-plate driver | `bottom_plate_driver` | vref, vss or off, break-before-make |
| Capacitor array | `cdac_array` | both sides: 3-bit LSB section, bridge, 7·(6,1) MSB section, sampling unit U, dummies |
| Top-plate reset | `top_switch` | top plates to vcm, P LSB node to vlsb, N LSB node to vref |
| Bias taps | `vcm_divider` | vcm and vlsb from vref, vbias from a replica of the preamplifier pair, replica cut from vdd in sleep |
| Preamplifier | `preamp` | AC coupled through C_c, PMOS pair, diode loads with cross-coupled NMOS, tail and reference off in sleep |
| Latch | `strongarm_latch` | NMOS-input StrongARM with a set-reset latch |
| Logic | `rtl/sar_logic.sv` | sequence, assembly table and selection, test mode, sleep and wake |
| Top level | `cells/sar_adc.spice` | all of the above with the logic in d_cosim and estimated wire loads for the routes between blocks |

## Results

Five blocks are drawn: the capacitor array, the preamplifier, the latch, top_switch and vcm_divider. Every transistor bench of signoff/skybisar.toml simulates their extraction, with the sampling switches and the drivers still schematics and estimated wire loads for the routes between blocks, so signoff marks those rows "on the schematic". The sleep rows run on a schematic copy of the array with planted errors, so that a lost assembly table changes the code. A figure says which it comes from, and each names the run that made it. The figures below are those of the clean-clone CI run on commit bc350de (see the last item of the list further down), and CI's `signoff run` recomputes all of them on every landing.

| Row | Limit | Figure | From | Run |
|---|---|---|---|---|
| conversion_typical | ±2 LSB | 0 LSB on all 8 inputs | extraction, tt | conversion |
| conversion_corners | ±2 LSB | 0 LSB at tt, ss_cold and ff_hot | extraction | conversion |
| power | 0.7 mW | 0.144 mW at tt (analog blocks' vdd only; the logic runs in Icarus and draws nothing here, see logic_power) | extraction, tt | conversion |
| trim_difference | 0.75 LSB | 0.232 LSB, worst of 4 samples | extraction, tt and ss_cold | trim |
| trim_integration | 0.75 LSB per difference | 0.232 LSB, worst of 4 samples | extraction, tt and ss_cold | trim |
| array_dnl | 0.5 LSB | 0.077 at tt, 0.053 at ss_cold, 0.103 at ff_hot | extracted array, nominal devices | array (cdac_array configuration) |
| comparator_noise | 0.6 mV rms | 0.243 mV rms at ss_cold, 125 C (estimate from .noise; 0.300 mV at ff_hot, 125 C on the schematic) | extraction | comparator_noise |
| comparator_noise_stretch | 0.45 mV rms | 0.243 mV rms (estimate) | extraction | comparator_noise |
| logic_bench | 0 | 0 mismatches over 10,300 conversions and 28 test conversions, with 13 sleeps | RTL in Icarus | logic |
| logic_reset | 0 | 0 unknown output bits, also with sleep held through reset | RTL in Icarus | logic |
| model_dnl | 0.5 LSB | 0.249 LSB at ff_hot, 125 C, sample 2 (worst of 12 runs) | model | model |
| model_dnl_untrimmed (printed) | none | 0.250 to 0.315 LSB | model | model |
| model_sndr | at least 56 dB | 60.40 dB at ss_cold, -40 C, sample 2 (worst of 12 runs) | model | model |
| model_sndr_stretch | at least 59 dB | 60.40 dB | model | model |
| model_agreement | 1 LSB | 0 LSB on the 8 inputs of the conversion rows | model against the extraction, tt | agreement |
| flow_routing | 0 violations | 0 after detailed routing | stock ORFS flow, sky130hd | flow |
| flow_setup_slow, flow_hold_slow | 0 ns | 0.000 and +0.703 ns at ss_n40C_1v60, 5 % derate | routed logic, OpenSTA | flow |
| flow_setup_fast, flow_hold_fast | 0 ns | 0.000 and +0.049 ns at ff_n40C_1v95, 5 % derate | routed logic, OpenSTA | flow |

The setup figures are zero because OpenSTA gives every table latch, which borrows time, a slack of exactly zero (doc/logic_flow.md). The trim rows run one test conversion a polarity, whose 0.5 LSB steps leave ±0.25 LSB on every difference, and on ss_cold sample 1 most of them fell the same way, so the integrated estimates of the large components carry their sum. Each drawn block has a configuration of its own in `signoff/` with DRC (Magic and KLayout, no error), LVS, its LEF and rows on its extraction (below), and the array's also holds its planted layout fault.

The project adds rows of its own from the design review and the block benches:

| Row | Limit | Figure | From |
|---|---|---|---|
| preamp_gain, preamp_gain_low_supply | at least 4 | 4.75 at ss_cold, 125 C, also at 1.62 V | extraction, comparator_noise |
| gate, top and LSB node floors | above -0.1 V | -0.0359 V, a preamplifier gate at ss_cold | extraction, conversion |
| plate_race_dip | 10 mV | 3.40 mV at ss_cold (0.98 at ff_hot) | schematic, driver_race |
| lsb_ceiling_n | below 1.72 V | 1.326 V at ss_cold | extraction, conversion |
| code_offset | 1 LSB | 0 LSB at every corner | extraction, conversion |
| trim_known_answer | 0.75 LSB | 0.134 LSB | bench copy of the array with 2 LSB planted on P7, tt |
| trim_offset_known_answer | 0.75 LSB | 0.134 LSB with -18.41 mV of comparator offset planted on the drawn pair and the 0 LSB pedestal chosen | bench copy of the array and the pair widened on one side, tt |
| preamp_hysteresis | 0.1 mV | 0.0114 to 0.0242 mV | extraction, 2 samples, every corner at -40 and 125 C |
| comparator_offset | 10 mV | 1.07 to 6.39 mV (samples 1 and 2) | extraction |
| comparator_offset_known_answer | -5.2 to -4.8 mV | -4.995 mV shift for 5 mV planted | extraction, tt |
| ktc_input_noise | 0.25 mV rms | 0.232 mV, worst of 6 runs (estimate from node capacitances) | extraction, ktc_noise |
| switch_sndr | at least 63 dB | 68.86 dB at ss_cold, -40 C | schematic, switch_distortion |
| logic_power | 0.15 mW | 0.133 mW at tt_025C_1v80 with the simulated activity of 64 conversions | routed logic, OpenSTA, flow |
| logic_area | 40,000 um2 at 45 % utilization | 38,572 um2 | routed logic, flow |
| sleep_current | 0.5 uA at tt and ss_cold | 0.0218 uA at tt, 0.0109 uA at ss_cold | extraction with a schematic copy of the array with planted errors, sleep |
| sleep_current_hot | 10 uA at ff_hot | 9.39 uA | extraction with the planted copy of the array, sleep |
| wake_code | 1 LSB | 0 LSB at every corner, 67 edges after sleep falls | extraction with the planted copy of the array, sleep |

Other measured figures, each from the named run:
- Crossings of the corners (ss with low passives, ff at 1.62 V, ff at -40 C and 1.98 V, sf and fs at both ends): every block meets its target and the converter codes are exact (`make crossings`, schematic array, doc/corners.md). These ran before sleep, the short table fill and the drawn comparator, and were not repeated.
- The same eleven crossings with the extracted array and the schematic comparator: every code exact and every node above -0.1 V, the lowest a preamplifier gate at -0.076 V at sf, -40 C, 1.62 V (doc/corners.md).
- Planted array (`make planted`, rerun on this revision with the drawn comparator, top_switch and vcm_divider): its six errors of 0.25 to 1.75 LSB are trimmed on transistors at tt with every difference within 0.221 LSB of its netlist value. The model's codes equal the 32 transistor codes at tt and 30 of the 32 at ss_cold; the two others, both with the words and 0.3 LSB below a transition, read one code higher than the model and the rule (not traced). The rule's own prediction misses 4 codes at tt with the words, each by one code (doc/corners.md, doc/datasheet.md).
- Comparator offset over 64 samples at tt on the extraction: mean +0.80 mV, sigma 3.45 mV at the top plates, largest 9.58 mV (`make offset`), against -1.03, 3.47 and 9.11 mV on the schematic. The latch's pairs are drawn in fingers of 1 and 2 um because narrower ones raised the sigma to 4.49 mV (doc/corners.md, "Drawn comparator").
- Model with 64 repeats (12 runs of CI): word error 0.026 to 0.030 LSB rms, 23 to 44 of 200 instances with a larger worst DNL after trim, and 18 to 28 with exact words (doc/model.md).
- Input load (`signoff sim signoff/skybisar.toml input_load --corner tt,ss_cold,ff_hot -j 2`, not run by CI because no row reads it, and run before the comparator was drawn): each input loads its source with 4.30 to 4.92 pF over 0 to 1.2 V while tracking, and takes back up to 1.25 pC when the plates leave it (doc/corners.md).
- Sleep: the bias switches cost 0.06 % of preamplifier gain, and idling the preamplifier while tracking was measured and rejected (doc/corners.md).
- CPU time of the whole circuit on the extraction: 12.6 to 13.4 s per simulated us in the conversion runs of the CI run on 3acacac, against 10.0 to 10.3 s with only the array drawn, with the sequencer at rest through the table fill, one ngspice thread. In four conversion runs side by side at tt, the preamplifier as a schematic took 8.8 s per us against 11.5 s with every block drawn, and vcm_divider and the latch made little difference (11.5 and 11.0 s).
- Drawn blocks on their own configurations (CI on bc350de): preamplifier gain 4.75 to 5.66 V/V; latch decision on 0.1 mV about its trip point 1.17 to 6.86 ns, trip point 0.054 to 0.083 mV, and -2.944 mV read for 3 mV planted; top_switch differential injection -0.047 to -0.068 mV, and -6.906 mV read for 5 fF planted; vcm_divider vcm and vlsb within 1 nV of vref/2 and vref/4, vbias 0.493, 0.741 and 1.033 V at ss_cold, tt and ff_hot, 1.26 to 1.44 uA from vref, and -1.113 mV read for 5 nA planted on vcm. Areas are in doc/datasheet.md, "Layout".
- Logic: 5,118 cells, 194 flops, 640 latches and 38,572 um2 after the stock flow, against 8,333 cells, 922 flops and 83,627 um2 for the table of flops (doc/logic_flow.md). The routed netlist matches the model on all 64 conversions that the flow simulates for its power.
- Whole CI: `CI=true HOME=$(mktemp -d) /usr/bin/time -v bash .ci/run` in a fresh clone beside the shared lock, on commit bc350de, exited 0 in 35.5 minutes on 8 cores and 168.3 CPU minutes (9,905 s user and 193 s system). `make planted` ran beside it on two cores for its first 28 minutes. All six configurations ended SIGNOFF PASS with the locked limits compared: skybisar with 41 of 41 rows met and 7 of 7 planted faults caught, cdac_array and preamp with their rows and one fault each, strongarm_latch, top_switch and vcm_divider with their rows. A second clean-clone CI on commit 3acacac, which adds only these documents, with nothing else running, exited 0 in 28.5 minutes and 140.0 CPU minutes (8,232 s user and 168 s system), with every configuration at SIGNOFF PASS and every row's figure the same as on bc350de. A third, on commit 8336c22, after the layout scripts took their drawing procedures from layout/draw.tcl (every GDS and LEF unchanged) and the sleep bench its falling edges from skybisar/codes.py, exited 0 in 29.8 minutes and 163.1 CPU minutes (9,615 s user and 170 s system) with nothing else running, again with every configuration at SIGNOFF PASS and the same figures. Its conversion runs took 15.3 to 16.7 s of CPU per simulated us against 12.6 to 13.4 on 3acacac, so the machine's rate moved by about a fifth between the two runs. The earlier clean-clone runs, on b15c2c7 and 44b706d with only the array drawn, took 29.4 and 27.0 minutes and 123.8 and 111.8 CPU minutes. The commits after 8336c22 change only README.md and doc/failures.md.
- Sampling switch: worst R·C 0.334 ns at 0.875 V input at ss_cold (`signoff sim signoff/skybisar.toml sample_switch_rc --corner ss_cold`).
- Bottom-plate driver: 32 units settle to 1e-4 of a step in 15.7 ns at ss_cold, break-before-make gap at least 0.10 ns, and a falling plate trails a rising one at every corner, so a 32-unit pair dips its top node by at most 3.4 mV (`signoff sim signoff/skybisar.toml driver_settling driver_race --corner tt,ss_cold,ff_hot`).

## Open items

- The flow of the logic takes 25 to 36 CPU minutes against a target of 15, most of it in detailed routing of the latch array (doc/logic_flow.md). Its power (0.133 mW) and area (38,572 um2) meet their rows but not the aims of 0.05 mW and 20,000 um2, and its fast-corner hold slack is +0.049 ns.
- The sleep current at ff_hot is 9.39 uA against 10 uA. It is leakage of short devices that are off in sleep, most of it in the sampling switches and the drivers, so the drawn switches and drivers must watch it (doc/corners.md).
- With natural mismatch and 64 repeats, trim still raises the worst DNL in 25 to 43 of 200 model instances, and in 18 to 29 with exact words, which is the site rule's own floor (doc/model.md). The least-mismatch assembly of a later mode lowers that floor.
- The trim's offset test conversion reads ±1.5 LSB on the two mismatch samples whose comparator bench gives 0.6 and 1.3 LSB at the input. The difference was not traced.
- trim_offset_known_answer runs at tt alone, because the same planted width ratio gives less than the 5 sigma offset at ss_cold.
- Idling the preamplifier while the array tracks would save 0.030 mW at tt, but on one of two mismatch samples it moved the trip point by 34 mV at tt and 110 mV at ff_hot, so it is not built (doc/corners.md).
- The drawn blocks raised the CPU time of the whole circuit by about 30 % (12.6 to 13.4 s per simulated us in CI against 10.0 to 10.3), most of it in the preamplifier's extraction of 106 devices, and CI takes 140 to 163 CPU minutes here, 168 with two more simulations running beside it. Fewer, wider fingers in the preamplifier (its pair and tail are 36 and 26 fingers) are the first thing to try.
- The latch's NMOS cross pair, drawn as two 1 um fingers a side, still spreads more than the schematic's single 2 um device (15.7 against 11.2 mV of Vgs sigma), and the latch's own trip-point sigma is 10.97 mV against 9.83 mV for the schematic. One 2 um finger a side would close the gap (doc/corners.md, "Drawn comparator").
- On the drawn blocks, two of the 32 planted-array codes at ss_cold read one code above the model (`make planted`). Both lie 0.3 LSB below a transition, and the cause was not traced.
- The largest of the 64 offset samples on the extraction is 9.58 mV, against the 10 mV of the comparator_offset row, which judges samples 1 and 2 (6.39 mV at most).
- The layout slip preamp_gate_beside_reset puts the trip point beyond the offset bench's ±20 mV range in four of its six runs. It is caught, and the two runs that read a figure give 14.7 and 18.0 mV.
- The trim's reference for the LSB node load still adds 0.3 fF for the reset switch's junction, from an AC run of the schematic top_switch. The crossings, the input load and `make trim` (trim/typical.txt, which the conversion bench reads) were not rerun on the drawn blocks.

## Planted faults

`signoff run` applies each patch under `tests/faults/` to a copy of the project and expects the named row to fail there.

| Fault | Slip | Row that must fail |
|---|---|---|
| `logic_u_on_vss` | U left at vss on the N array after sampling, which shifts every code by 4 LSB | logic_bench |
| `comparator_polarity` | preamplifier fed from the top plates in array order, which inverts every decision | conversion_typical |
| `trim_sign` | the two polarities swapped in the difference arithmetic of the trim | trim_known_answer |
| `preamp_load_widths` | diode and cross-coupled load widths exchanged in the layout and the schematic, so the loads latch | preamp_hysteresis |
| `coupling_tenth` | both coupling capacitors of the preamplifier drawn and typed at a tenth of their width | model_sndr, and preamp_gain in signoff/preamp.toml |
| `layout_p8_tie` | the P8 straps of both array halves tied by a jumper under the top-plate bus, which LVS does not see | array_dnl |
| `reference_left_on` | the foot of the preamplifier's 110 kOhm reference strapped to vss over its sleep switch, in the layout and the schematic, so the reference draws current through sleep | sleep_current |
| `preamp_gate_beside_reset` | a gate_p strap of the drawn preamplifier laid along the hold line for about 49 um, which LVS does not see; the reset's falling edge leaves a step on one gate only | comparator_offset |

## Use

`make` draws every block and converts the eight DC inputs of the conversion bench at typical, printing each code beside its ideal value. `make test` is what CI runs: the unit tests of the measurement code, the logic's Icarus benches, then `signoff run` on each configuration in `signoff/` (cdac_array, preamp, skybisar, strongarm_latch, top_switch and vcm_divider). `make trim` runs the production trim on the extracted array at typical with nominal devices and writes `trim/typical.txt`, which the conversion bench reads. `make crossings`, `make offset` and `make planted` run the longer records outside CI, `make datasheet` redraws the plots of doc/datasheet.md from fresh model and conversion runs (after `make planted`), and `make layout-plot` redraws the layout plots `doc/BLOCK_layout.png` of every drawn block. The flow of the logic runs inside `signoff run` as the bench `flow` (`bash flow/run_flow.sh RUN_FOLDER`).

The benches hold rst_n low for 3 us after power-up. The vcm tap sees the top plates through 200 kOhm and recovers from their power-up charge with a time constant of about 0.9 us, so a system must hold reset as long before the first conversion.

The logic reads trim[129:0] only while it rebuilds its assembly table after a trim_load pulse, one site of one entry a cycle, which takes 215 cycles. The sequencer rests in track meanwhile, and cycle 0 begins 218 rising edges after the first one that samples trim_load high. The pins must be set before the pulse and stay steady until then. No conversion is to be discarded.

A high sleep pin turns off every static current from vdd and parks the converter in track with the trim kept. After sleep falls the converter tracks for 48 cycles while its bias settles, and the first valid code comes 67 rising edges after the fall. The clock must run through sleep.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (d_cosim with Icarus), Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD with OpenSTA, Yosys, OpenROAD-flow-scripts under `FLOW_HOME` (default /opt/orfs/flow) and the SKY130 kit under `PDK_ROOT`. The Python packages are in requirements.txt (matplotlib only for the datasheet plots). `signoff run` ends with its verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `cdac_array.spice` comes from `tools/cdac_array_netlist.py` |
| `layout/` | one Magic Tcl script a drawn block (array, preamplifier, latch, reset switches, taps), each writing its GDS and LEF under build/, their shared drawing procedures (`draw.tcl`) and the plot script |
| `rtl/` | the logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks, and the configurations of the crossings and the planted array, which CI does not run |
| `skybisar/` | the Python of the command benches: conversion, trim procedure, model, agreement, measurement |
| `model/` | the behavioural model (block parameters, mismatch instances, trim, conversion, DNL and SNDR) and the reference of the assembly selection |
| `tests/` | unit tests of the measurement code (`tests/*.py`) and the logic's Icarus benches (`tests/logic/`) |
| `tools/` | generators of the array netlist and its planted copy, offset statistics, the datasheet plots, the checked Icarus build |
| `flow/` | the OpenROAD flow of the logic: configuration, SDC and the bench script |
| `trim/` | trim words generated by `make trim` |
| `signoff/` | the converter's configuration, one for each drawn block, the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, design failures, corners and crossings, model and logic notes |
