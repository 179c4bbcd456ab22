# Corners, crossings and comparator statistics

The sign-off corners move process, supply, temperature and passives together: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low). The specification's ranges allow other pairings that none of the three reaches, so we run each block's shortest bench once at those crossings, outside CI. The crossings have a configuration of their own, `benches/crossings.toml`, which CI never reads, and `make crossings` runs it:

    signoff run benches/crossings.toml --only spec -j 2 --out build/crossings

Its rows hold each block to its first-cut target. Every figure in the crossing and comparator sections is from the transistor schematic (first-cut sizes, schematic array). The array and trim sections say where the extraction was used, and the last section, on the drawn comparator, reset switches and taps, is on their extraction. Figures come from nominal devices unless they say "samples".

## Crossings

| Corner | Process | Supply (V) | Temp (C) | Res and cap | What it stresses |
|---|---|---|---|---|---|
| ss_cold_passives_low | ss | 1.62 | -40 | low | slow transistors against small units and low resistors |
| ff_hot_low_supply | ff | 1.62 | 125 | low | preamplifier gain and tail headroom, vbias from the replica |
| ff_cold_high_supply | ff | 1.98 | -40 | low | fastest edges, break-before-make, gate kick |
| sf_cold_low_supply | sf | 1.62 | -40 | high | slow PMOS: switch dead band, vref PMOS of the drivers |
| sf_hot_low_supply | sf | 1.62 | 125 | high | as above, hot |
| sf_cold_high_supply | sf | 1.98 | -40 | low | break-before-make with unequal devices |
| sf_hot_high_supply | sf | 1.98 | 125 | low | as above, hot |
| fs_cold_low_supply | fs | 1.62 | -40 | high | slow NMOS: switch dead band, latch input pair |
| fs_hot_low_supply | fs | 1.62 | 125 | high | as above, hot |
| fs_cold_high_supply | fs | 1.98 | -40 | low | break-before-make with unequal devices |
| fs_hot_high_supply | fs | 1.98 | 125 | low | as above, hot |

The split corners (sf, fs) bear on the switches, the drivers and the latch. We ran them at both supply ends instead of guessing which end is worse for each block. The low supply goes with high passives and the high supply with low passives, as in ss_cold and ff_hot.

## Benches and targets

| Bench | Block | Figure | Target |
|---|---|---|---|
| sample_switch_rc | sample_switch | worst R·C of a 1-unit and a 32-unit switch, 0 to 1.2 V in 25 mV steps | 0.4 ns |
| driver_settling | bottom_plate_driver | slowest of 32-unit and 1-unit plates to 1e-4 of the step (0.05 LSB) | 25 ns |
| driver_settling | bottom_plate_driver | smallest break-before-make gap | above 0 |
| comparator_decision | preamp, strongarm_latch, vcm_divider | wrong decisions of 0.1 mV trials after full-scale steps | 0 |
| comparator_decision | preamp, strongarm_latch | slowest 0.1 mV decision | 20 ns |
| comparator_noise | preamp, strongarm_latch | preamplifier gain from the top plates | at least 4 |
| comparator_noise | preamp, strongarm_latch | input noise estimate | 0.6 mV rms |
| preamp_hysteresis | preamp | rising minus falling trip point | 0.1 mV |
| conversion | whole circuit, top_switch | largest code error over 8 DC inputs; node floors and ceiling as in the sign-off rows | 2 LSB |

The conversion is the one bench that holds top_switch, so it runs at the three crossings of the main corners (ss_cold_passives_low, ff_hot_low_supply, ff_cold_high_supply). comparator_noise runs there too. The crossings were run before the array was drawn, on the schematic array.

## Results

Figures from `make crossings` (the command above), nominal devices.

| Corner | R·C (ns) at level (V) | settle (ns) | BBM gap (ns) | wrong | decision (ns) | gain | noise (mV) | hysteresis (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_passives_low | 0.223 at 0.875 | 15.5 | 0.112 | 0 | 2.31 | 5.60 | 0.179 | 0.0156 |
| ff_hot_low_supply | 0.005 at 0.925 | 14.4 | 0.078 | 0 | 0.82 | 4.09 | 0.329 | 0.0123 |
| ff_cold_high_supply | 0.005 at 1.150 | 7.8 | 0.075 | 0 | 0.59 | 5.21 | 0.199 | 0.0076 |
| sf_cold_low_supply | 0.238 at 0.925 | 19.4 | 0.101 | 0 | 1.90 |  |  | 0.0192 |
| sf_hot_low_supply | 0.011 at 0.925 | 17.5 | 0.102 | 0 | 1.07 |  |  | 0.0181 |
| sf_cold_high_supply | 0.009 at 1.150 | 22.5 | 0.095 | 0 | 0.76 |  |  | 0.0097 |
| sf_hot_high_supply | 0.004 at 1.200 | 12.7 | 0.103 | 0 | 0.64 |  |  | 0.0110 |
| fs_cold_low_supply | 0.099 at 0.825 | 16.1 | 0.083 | 0 | 2.25 |  |  | 0.0158 |
| fs_hot_low_supply | 0.010 at 0.875 | 23.5 | 0.088 | 0 | 1.21 |  |  | 0.0160 |
| fs_cold_high_supply | 0.006 at 1.075 | 10.5 | 0.078 | 0 | 0.88 |  |  | 0.0086 |
| fs_hot_high_supply | 0.003 at 1.200 | 16.2 | 0.088 | 0 | 0.71 |  |  | 0.0101 |

The conversion ran at the three crossings of the main corners with the typical trim words. Every one of the 8 codes was exact at each of them.

| Corner | code error (LSB) | power (mW) | lowest gate (V) | lowest top plate (V) | lowest P LSB node (V) | highest N LSB node (V) |
|---|---|---|---|---|---|---|
| ss_cold_passives_low | 0 | 0.091 | -0.055 | 0.042 | 0.172 | 1.265 |
| ff_hot_low_supply | 0 | 0.141 | 0.274 | 0.033 | 0.194 | 1.268 |
| ff_cold_high_supply | 0 | 0.187 | 0.236 | 0.006 | 0.187 | 1.265 |

The lowest top plate (N side at ff, -40 C and 1.98 V) sits 6 mV above vss, still well inside the -0.1 V floor. The lowest preamplifier gate (-0.055 V at ss_cold_passives_low) is close to the -0.045 V that the sign-off row sees at ss_cold.

Every block meets its target at every crossing, so no cell was changed. Two margins are thin:
- The preamplifier gain at ff, 125 C and 1.62 V is 4.09 against its floor of 4, the least of all corners (4.62 at ff_hot). The low supply shortens the tail's drop. The project row preamp_gain_low_supply holds the gain at 1.62 V at every corner and both temperature ends.
- The drivers settle in 23.5 ns at fs, 125 C and 1.62 V against 25 ns. The slow vss NMOS, sized to be as slow as the vref PMOS at ss_cold, is slower still there.

## Driver thresholds

The break-before-make gap compares each output device's gate with that device's threshold. driver_settling used to take the thresholds from a table keyed on the supply, which names the wrong corner at every crossing. It now measures them in the same run as the gate-source voltage of a W/L 7/0.15 diode of each type at 3 uA, with source and body tied. At tt this reads 0.576 V (NMOS) and 0.674 V (PMOS).

| Corner | NMOS (V) | PMOS (V) | BBM gap before (ns) | BBM gap after (ns) | settle (ns), unchanged |
|---|---|---|---|---|---|
| tt | 0.576 | 0.674 | 0.0906 | 0.0909 | 13.33 |
| ss_cold | 0.668 | 0.890 | 0.1159 | 0.1118 | 17.31 |
| ff_hot | 0.466 | 0.372 | 0.0801 | 0.0838 | 11.69 |

Both columns come from `signoff sim signoff/skybisar.toml driver_settling --corner tt,ss_cold,ff_hot`, run on the deck before and after the change. The old table held 0.31 V for the PMOS at ff_hot, which the 3 uA diode reads as 0.372 V. That is the only threshold that moved by more than 20 mV.

## Preamplifier hysteresis

The loads of the preamplifier are NMOS diodes with cross-coupled NMOS at 3/4 of the diode width. The positive feedback raises the gain, and would latch the stage if the cross-coupled pair ever outweighed the diodes. `benches/preamp_hysteresis.sp` shows that it does not. The gates are reset to vbias with the top plates at vcm and then float, as in a conversion. The top plates are then driven apart around vcm, through 100 ohm onto 1.2 pF, from 0 to -20 mV, up to +20 mV and back to -20 mV at 5 mV/us. The gates follow through the coupling capacitors, so no source touches them. The bench prints the input (top_p minus top_n) at which the preamplifier output crosses zero on the rising and on the falling sweep, their difference (hysteresis_mv), and the gain between output levels of -10 and +10 mV on the rising sweep. The latch is attached in precharge as the load.

The output lags a ramp by its time constant, which reads as a small positive hysteresis. At tt that floor is 0.0129 mV at 5 mV/us and 0.0030 mV on a copy of the deck with a sweep four times slower, so it scales with the sweep rate as a lag should.

| Run | Hysteresis (mV) | Gain | Trip point (mV) |
|---|---|---|---|
| tt, -40 C, samples 1 and 2 | 0.0125, 0.0120 | 5.61, 5.53 | +1.70, -2.32 |
| tt, 125 C, samples 1 and 2 | 0.0133, 0.0132 | 4.95, 4.92 | +1.53, -2.10 |
| ss_cold, -40 C, samples 1 and 2 | 0.0191, 0.0182 | 5.38, 5.27 | +1.56, -2.13 |
| ss_cold, 125 C, samples 1 and 2 | 0.0185, 0.0181 | 4.90, 4.86 | +1.44, -1.96 |
| ff_hot, -40 C, samples 1 and 2 | 0.0077, 0.0075 | 5.18, 5.13 | +1.80, -2.45 |
| ff_hot, 125 C, samples 1 and 2 | 0.0089, 0.0090 | 4.60, 4.58 | +1.62, -2.21 |
| tt, 27 C, 64 samples | 0.0121 to 0.0140 | 4.93 to 5.67 | sigma 2.96 |
| 11 crossings, nominal | 0.0076 to 0.0192 | | |

The first twelve rows come from `signoff sim signoff/skybisar.toml preamp_hysteresis`, the 64 samples from `signoff sim signoff/skybisar.toml preamp_hysteresis --corner tt --samples 64 --at temp=27 -j 2`, and the crossings from `make crossings`. The trip point is that of the preamplifier alone (output zero), at the top plates.

The project row preamp_hysteresis allows 0.1 mV at every corner, at -40 C and 125 C, on 2 samples. That is five times the largest floor above and 1/23 of an LSB. The 0.1 mV trials of comparator_decision come after full-scale steps of the opposite sign, so a hysteresis near 0.1 mV would show there as well.

The planted fault `tests/faults/preamp_load_widths.patch` exchanges the widths of the diode and cross-coupled devices, so the cross-coupled pair is 4/3 of the diode. With the fault applied, signoff's fault check on the preamp_hysteresis row read 23.3 mV at ss_cold, 125 C, sample 1, and 11 of its 12 values were above 0.1 mV. The one below was ff_hot at -40 C (0.087 mV), where the faulty stage still has a loop gain just under one and a gain of about 70.

## Comparator offset

`benches/comparator_offset.sp` finds the input at which the preamplifier and latch change their decision, on the mismatch sample of the run. It drives them as the converter does in a first trial. The top plates sit at vcm while the gates are reset to vbias, sample_top falls, the plates move apart by the trial level through 1.5 kohm onto 1.2 pF each (settling like the drivers), and the latch fires half a cycle later. One deck runs a binary search of transient runs in its control section. A run keeps its mismatch across them, and fourteen halvings of ±20 mV leave 2.4 uV. The deck first checks that the decision at -20 mV is low and at +20 mV is high, and prints nothing otherwise, so a trip point outside the range fails the run. offset_mv is top_p minus top_n at the trip point (q is high above it), and offset_magnitude_mv is its magnitude. In the converter the preamplifier's inputs are crossed, so there the same sample shows the opposite sign.

The parameter planted_mv moves the P plate that much further in every trial, after the reset, so the trip point must move by -planted_mv. With a planted shift the deck runs a second search without it and prints the difference as planted_shift_mv, so that the reading does not carry the drawn comparator's own trip point (+0.167 mV at tt with nominal devices). On the schematic at tt the offset read +2.9993 mV at planted_mv = -3 and -5.0012 mV at planted_mv = 5. The project row comparator_offset_known_answer holds planted_shift_mv at planted_mv = 5 between -5.2 and -4.8 mV. Before the second search was added, the extraction read -4.833 mV there, 0.03 mV inside the window, because the reading was the trip point itself.

The project row comparator_offset holds the magnitude to 10 mV at tt, ss_cold and ff_hot on 2 samples. The limit comes from the trim search, which resolves 0 to 15.5 LSB about a pedestal of 8 LSB, so offset plus the measured difference must stay within about 7.5 LSB either way. After the known-answer trim case's 2 LSB and one 0.5 LSB search step, 5 LSB is left at the input, which is 10.5 mV at the top plates. An LSB at the input is 2.34 mV, and the top plates hold 1.19 of about 1.32 pF, so an LSB is 2.11 mV at the top plates.

| Run | offset_mv (samples 1 and 2) |
|---|---|
| tt | +1.168, -2.662 |
| ss_cold | +1.088, -2.482 |
| ff_hot | +1.134, -2.928 |

These come from `signoff sim signoff/skybisar.toml comparator_offset`, which also runs the known-answer row.

### Statistics at tt

`make offset` runs 64 samples at tt and reads their run folders with `tools/offset_statistics.py`, which prints the mean and sigma and fails on a missing or garbled run or on two equal samples:

    signoff sim signoff/skybisar.toml comparator_offset --corner tt --samples 64 -j 2 --out build/offset
    python3 tools/offset_statistics.py build/offset/spec/comparator_offset --corner tt

| Figure | Value |
|---|---|
| samples | 64, all different, from -9.11 to +8.05 mV |
| mean | -1.03 mV (standard error 0.43 mV; nominal devices give -0.001 mV) |
| sigma | 3.47 mV at the top plates |
| 4 sigma | 13.9 mV, 6.59 LSB at the input |

The hysteresis bench has the same cells in the same order, so its sample N draws the same devices. Over the same 64 samples the preamplifier's own trip point has a sigma of 2.96 mV and a correlation of 0.87 with the comparator's offset, and their difference has a sigma of 1.70 mV. The preamplifier is the larger part, and the latch, referred through the preamplifier gain, the smaller.

### Does the trim search cover 4 sigma?

- For the natural differences, which stay under 0.25 LSB, 7.25 LSB of range is left. 4 sigma (6.59 LSB) fits, and so does 4 sigma plus the sample mean (7.06 LSB), with only about 0.2 LSB to spare.
- For the known-answer trim case, which plants about 2 LSB, 5.5 LSB is left. That is 3.3 sigma, so 4 sigma does not fit.

The range therefore covers 4 sigma for production differences, narrowly, but not with the 2 LSB known-answer difference. Covering that case at 4 sigma needs a sigma under 2.9 mV at the top plates (the preamplifier loads and pair are the place to gain it) or a wider search. The design notes' claim that the search covers 4 sigma of offset holds only in the first sense.

## Drawn array and bridge

The bridge is sized from the extracted array (`signoff extract signoff/cdac_array.toml cdac_array`). The unit is 9.245 fF of MIM plus 0.51 fF of its own fringe, so Cu = 9.76 fF at tt. The LSB node couples 1.07 fF to top_p, 4.11 fF to the LSB bottom plates (0.51 fF a unit) and 0.12 fF to MSB bottom plates, and has 2.14 fF to substrate and vss. Cp is then 2.14 + 0.12 + 0.3 (reset junction) + 0.5 (route to top_switch) = 3.05 fF. The drawn bridge MIM is (8 Cu + Cp)/7 - 1.07 fF = 10.52 fF, drawn at w = 3.07 um and l = 1.485 um (10.53 fF at tt, w + l = 4 Cb/Cu).

| Corner | 7 delta, differential (P, N) (LSB) | array.dnl_lsb |
|---|---|---|
| tt | +0.014 (+0.010, +0.018) | 0.077 |
| ss_cold | +0.001 (-0.002, +0.005) | 0.053 |
| ff_hot | +0.027 (+0.023, +0.031) | 0.103 |

Figures from `signoff sim signoff/cdac_array.toml array --corner tt,ss_cold,ff_hot`, extracted array, nominal devices. The worst step is code 511 to 512 at every corner. The planted layout fault layout_p8_tie (a metal3 jumper between the P8 straps that runs under the top-plate bus) adds 4.4 fF from P8 to top_p, and array_dnl becomes 3.48, 2.91 and 4.24 LSB.

## Trim on the extracted array

`make trim` (tt, nominal devices, extracted array) measured every difference within 0.216 LSB of its netlist value, and the largest netlist difference is 0.099 LSB. The extraction's systematic weights give nonzero typical words (P7 +3, S3 -1, P8 -1, S4 -1, P9 -2, S5 +2 sixteenths), now in trim/typical.txt. The trim bench starts from a settled state: an operating point of the taps sets vcm, vlsb, vbias and every plate, and reset lasts 0.51 us instead of 3 us. On sample 1 at tt all 24 search codes equal those of the 3 us power-up run, and the bench fails if a tap or top plate moves by more than 10 mV over the run. The saving is small (1115 s to 1065 s) because the test conversions take most of the run. The conversion bench keeps the full 3 us power-up.

The known-answer row trim_known_answer runs a bench copy of the array (tests/cases/cdac_array_known_answer.spice, 3 LSB planted on one P7 unit of the P array and 1 LSB on the N array, 2 LSB differential) at tt. On the schematic array before the bridge was resized it measured P7 at +1.750 against +1.849 LSB from the netlist, P8 at -1.750 against -1.849, and S3 at 0 against 0 (`signoff sim signoff/skybisar.toml trim_known_answer --corner tt`, 281 s of CPU). The planted fault trim_sign swaps the two polarities in the difference arithmetic and fails that row.

## Planted array on transistors

tests/cases/cdac_array_planted.spice plants S2 +0.25, P7 +0.75, S3 -0.5, S4 -0.5, P9 +1.25 and S5 +1.75 LSB on both arrays, about ten times the natural mismatch. From its netlist weights the selection rule predicts a worst DNL of 2.77 LSB with zero words and 1.16 LSB with the words. The full trim on transistors at tt (`make planted`, first step, 700 s of CPU) measured every difference within 0.221 LSB of the netlist:

| Component | Measured (LSB) | Netlist (LSB) | Word (1/16 LSB) |
|---|---|---|---|
| S2 | +0.250 | +0.235 | +3 |
| P7 | +0.250 | +0.471 | +7 |
| S3 | -0.750 | -0.706 | -9 |
| P8 | -0.250 | -0.235 | -7 |
| S4 | -0.750 | -0.706 | -15 |
| P9 | +1.750 | +1.648 | +7 |
| S5 | +2.250 | +2.119 | +15 |

The other five differences measured 0, with netlist values of 0 and a P6 word of -1.

The conversions take 16 inputs, 0.3 LSB either side of the four transitions that the words move most, once with the words and once with zero words. Each code is compared with two predictions. The first is the selection rule on the netlist weights with the input referred to the DAC by ideal sampling (`skybisar/planted.py`). The second is the behavioural model's `dc_codes` on the same array copy, nominal devices, which also carries the top node's load outside the array and the charge that U leaves on the N array.

| Corner | Words | Misses against the rule's prediction | Largest difference from the model |
|---|---|---|---|
| tt | trimmed | 4 of 16, each one code high | 0 LSB |
| tt | zero | 0 of 16 | 0 LSB |
| ss_cold | trimmed | 0 of 16 | 0 LSB |
| ss_cold | zero | 0 of 16 | 0 LSB |

The four misses at tt sit 0.3 LSB below a transition of the rule's prediction. The model, which carries the terms that the ideal-sampling reference leaves out, gives each of them the transistors' code. The first tt run (0.5 ns step, 782 s of CPU) gave the same codes as the later one with the model column (2 ns step, 527 s at each corner, `signoff sim benches/planted.toml planted_conversion --corner tt,ss_cold --samples 0 -j 2` after the planted trim of `make planted`). These runs used the logic before its assembly table. The logic now rebuilds the table during the 131 cycles after trim_load, so `skybisar/planted.py` converts the first input nine times before the 16 inputs and drops those codes. `make planted` with the table and the drivers of the next section gave the same result: the trim's differences within 0.221 LSB of the netlist (502 s of CPU), 4 misses of the rule's prediction with the words at tt and none at ss_cold, and the model equal to every transistor code (975 and 997 s of CPU).

On the drawn comparator, top_switch and vcm_divider (benches/planted.toml with their layout keys, `make planted` on this revision) the trim measured every difference within 0.221 LSB of the netlist again (807 s of CPU). P9 read +1.500 and S5 +2.000 LSB, a step lower than on the schematic blocks, so their words are +5 and +13 instead of +7 and +15, and S2, P8 and S4 moved by one sixteenth. The conversions gave 4 misses of the rule's prediction with the words at tt and 2 at ss_cold. The model equals all 32 codes at tt and 30 of 32 at ss_cold, where the codes at +85.70 and +88.01 mV with the words read 549 and 550 against 548 and 549 from the model and the rule. Both inputs sit 0.3 LSB below a transition, and the cause was not traced (1097 and 1104 s of CPU).

## CPU time

CPU seconds are user plus system time of one `signoff sim` call for one corner, one ngspice thread, on this machine while other work shared it.

| Bench | CPU s per run | Runs in the project rows |
|---|---|---|
| sample_switch_rc | 1.6 to 2.5 | |
| driver_settling | 3.1 to 3.8 | |
| comparator_decision | 5.9 to 11.1 | |
| comparator_noise | 2.3 to 2.7 | 6 more for preamp_gain_low_supply, 10 s in all |
| preamp_hysteresis | about 1.5 | 12, 17.6 s in all |
| comparator_offset (16 transient runs) | 12 to 15 | 7 with the known-answer row, 83.5 s in all |
| conversion | 42.5 to 52.5 s per simulated us, about 10 minutes | |

### Gate floor on the extraction

On the extracted array the lowest preamplifier gate at ss_cold is -0.0949 V, against -0.045 V with the schematic array's estimated loads, so the gate_floor_p row keeps only 5 mV. It occurs in cycle 8 of the first conversion (input -1140 mV), with top_n at -0.049 V. The extraction leaves less fixed load on the top nodes than the old estimate did, so near full scale the top plate swings further and the gate follows it through C_c. Raising vbias at the slow corner or lowering the coupling ratio would restore the margin, and both move the comparator rows, so neither is done yet.

### Conversions at the crossings on the extraction

`make crossings` ran the conversion on the schematic array. We reran it at all eleven crossings with the extracted array, nominal devices and the typical words (`signoff sim CONFIG conversion --corner ... --samples 0 -j 3`, where CONFIG is benches/crossings.toml with the cdac_array layout key and the conversion bench added). Every code is exact at every crossing. Two crossings break the -0.1 V node floors that the sign-off rows hold at tt, ss_cold and ff_hot:

| Crossing | Lowest top_n (V) | Lowest gate on the top_n side (V) | Lowest gate on the top_p side (V) |
|---|---|---|---|
| sf, -40 C, 1.62 V | -0.126 | -0.180 | -0.142 |
| sf, -40 C, 1.98 V | -0.178 | -0.034 | 0.139 |
| ss, -40 C, 1.62 V, passives low | 0.005 | -0.083 | -0.044 |
| every other crossing | -0.057 or higher | 0.043 or higher | 0.040 or higher |

Both are sf at -40 C, where the kit's models give a fast NMOS and a slow PMOS (at 1.8 V and 27 C, 17 % more NMOS and 33 % less PMOS current than tt for a 1/0.15 device). At 1.98 V the dip comes in the third trial of the first conversion (-95 % input): for about 1 ns both top plates fall together, top_n from 0.05 to -0.18 V, before the rising plates catch up. The falling plates lead, as in the undershoot of the first circuit (doc/failures.md, top level). The drivers' vss NMOS was slowed to match the vref PMOS at ss_cold, and at sf the NMOS is fast while the PMOS is slow, so the same lead returns. The driver bench at sf, -40 C (above) shows settling and a positive break-before-make gap but does not time the two plate directions against each other. The codes do not show it, and at -40 C a junction needs far more than 0.18 V of forward bias to conduct, but the floors were set at -0.1 V to keep every junction reverse biased.

The drivers were then changed so that the falling edge is set by a PMOS as well (cells/bottom_plate_driver.spice). Each vss NMOS is turned on by a ramp PMOS from vref with the length and well of the vref PMOS, and a 7.6 fF Miller capacitor from plate to gate holds the gate while the plate falls, so the plate slews at the ramp current over the Miller capacitance. The vref PMOS and the ramp devices share an n-well tied to vref. Plates under 8 units have no Miller capacitor, because the gate's drop at a rise kicked them below vss, and a 0.8 um ramp device instead. The bench benches/driver_race.sp switches a rising and a falling 32-unit plate onto one top node with 1.2 pF for the rest of the array (and a 1-unit pair):

| Corner | Lead of the falling plate, old / new (ns) | Dip of the top node, old / new (mV) | Settling, old / new (ns) |
|---|---|---|---|
| tt | -0.72 / -1.48 | 3.7 / 2.2 | 9.7 (new) |
| ss_cold | 0.18 / -2.83 | 22.9 / 3.4 | 17.3 / 15.7 |
| ff_hot | -0.62 / -0.78 | 9.5 / 1.0 | 7.4 (new) |
| sf, -40 C, 1.62 V | 1.36 / -4.82 | 68.6 / 4.1 | 19.4 / 18.8 |
| sf, -40 C, 1.98 V | 2.67 / -3.27 | 90.7 / 2.3 | 22.5 / 15.7 |
| fs, 125 C, 1.62 V | -3.08 / -1.83 | 1.3 / 2.0 | 23.5 / 12.1 |

The figures are the 32-unit pair's, from `signoff sim signoff/skybisar.toml driver_race driver_settling --corner tt,ss_cold,ff_hot` and the same on benches/crossings.toml at the crossings. The falling plate now trails at all 14 corners, with a worst dip of 4.1 mV (32 units) and 0.17 mV (1 unit), settling within 18.8 ns and a break-before-make gap of at least 0.096 ns. The project row plate_race_dip holds the 32-unit dip under 10 mV at the sign-off corners. The off-state leakage of the 32-unit driver at fs, 125 C, 1.98 V rose from 1.1 to 1.8 pA with the wider NMOS. A plate must stay below vref + 0.5 V, also while it tracks the input, because of the vref well.

With these drivers the conversion on the extracted array gives exact codes at all eleven crossings and every floor holds (`signoff sim CONFIG conversion --corner ... --samples 0`, CONFIG as above):

| Crossing | Lowest top_n (V) | Lowest gate on the top_n side (V) | Lowest gate on the top_p side (V) |
|---|---|---|---|
| sf, -40 C, 1.62 V | -0.0014 | -0.0684 | -0.0760 |
| sf, -40 C, 1.98 V | 0.0404 | 0.177 | 0.173 |
| ss, -40 C, 1.62 V, passives low | 0.0467 | -0.0453 | -0.0497 |
| fs, 125 C, 1.62 V | -0.0032 | 0.309 | 0.289 |
| every other crossing | 0.0036 or higher | 0.0322 or higher | 0.0229 or higher |



### Maximum time step

The transient benches of the whole circuit cap the time step at 2 ns. Edges get their points from the step control, so the cap only bounds the quiet stretches between them. We compared caps on the extracted array with nominal devices, one run each, on an unloaded machine (`signoff sim signoff/skybisar.toml conversion --corner C` and `... trim --corner tt --samples 0`, with the cap changed in a scratch copy):

| Run | 0.5 ns | 1 ns | 2 ns | What changed |
|---|---|---|---|---|
| conversion, tt | 23.2 s/us | 17.5 s/us | 12.8 s/us | nothing in codes or power; node extremes within 0.3 mV |
| conversion, ss_cold | 22.6 s/us | | 14.8 s/us | nothing in codes or power; lowest gate -0.0949 V both ways |
| conversion, ff_hot | 22.0 s/us | | 14.8 s/us | nothing in codes or power; extremes within 1.5 mV |
| trim, tt | 484 s | 440 s | 374 s | the same 24 search codes |

Loosening reltol in the trim bench from 1e-4 to 1e-3 saved another 22% but moved the largest difference error from 0.216 to 0.265 LSB and the integration error from 0.015 to 0.081 LSB per difference, so the trim bench keeps 1e-4.

The same machine ran the conversion at 23 s/us with a 0.5 ns cap, against 57 s/us in the clean-clone CI of the previous records, so rates between runs here differ by 2.5 times.

The rows added to CI cost about 2 CPU minutes, and the planted fault reruns the hysteresis row for about 20 s more. `make crossings` took 18.8 minutes and 29.5 CPU minutes at `-j 2`, 27 of them in the three conversions. `make offset` took 6.6 minutes and 12.9 CPU minutes.

## Sleep

While power_down is high the preamplifier, its reference and the replica of vcm_divider draw nothing from vdd. The logic holds the plates in track with the P LSB plates at vss and the N LSB plates at vref, sample_top high and comp_clk low, so the latch rests in precharge and no other block has a static path. What is left is leakage.

| Device | Cell | Size | In sleep | Why |
|---|---|---|---|---|
| xfoot | preamp | NMOS 8/0.15 | off | cuts the 110 kohm reference from vss; drops at most 1.1 mV awake, 0.1 % of the resistor's drop |
| xpark | preamp | PMOS 0.42/0.15 | on | holds the mirror gate at vdd, so the reference device and the 80 um tail are off |
| xsleep_n, xsleep_p | preamp | 0.42/0.15, 0.84/0.5 | | input inverter for xfoot and xpark |
| xheader | vcm_divider | PMOS 14/0.5 | off | cuts the replica from vdd; drops 1.3 to 2.2 mV awake |
| xsleep1, xsleep2 | vcm_divider | 0.42/0.15 and 0.84/0.5, 0.42/0.15 and 0.84/0.15 | | input buffer for xheader |

The header sits between vdd and the replica's source because a PMOS between the replica and its resistors would not pass the 0.7 V of the replica node at ss_cold. With the header open the 441 kohm chain pulls vbias, and through the closed gate reset the preamplifier gates, to within 20 mV of vss. The PMOS that are off through the whole of sleep are 0.5 um long, because at l 0.15 each leaks about 0.15 uA at ff_hot.

The vcm and vlsb taps stay on. They are fed from vref (1.3 to 1.5 uA), not from vdd, and keeping them on spares the 0.9 us recovery of vcm that a power-up needs. vcm is still disturbed at wake (see Wake count below).

No node leaves the rails in sleep. Over the sleep bench's 2.5 us of power_down the gates and vbias stay between 16 mV and the awake vbias, the preamplifier outputs between 0.11 and 0.77 V, and both top plates between 0.51 and 0.61 V, at every corner.

### Sleep bench

`python3 -m skybisar.sleep_bench` (the bench sleep) runs the whole circuit with the planted array tests/cases/cdac_array_planted.spice in place of cdac_array. An operating point of the bias taps prints the array's capacitances, from which the bench takes the words that the trim procedure gives with every difference exact, the component weights and the settled levels. It then picks the input furthest from every transition at which the selection rule and the model agree, with the words and with zero words, and where zero words move the code by at least two. The row allows one code of error, so a lost table must fail it.

The transient starts settled as the trim bench does (0.51 us of reset), loads the words, waits out the 131-cycle fill, converts once, holds sleep high for 2.5 us, and runs until the first valid code after the wake. The vdd current is the mean over the last microsecond of power_down, from the transient.

| Corner | vdd in sleep (uA) | Code before sleep | Rule with the words | Zero words | First code after wake | Error (LSB) | Wake cycles | CPU (s) | s per us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0170 | 513 | 513 | 511 | 513 | 0 | 35 | 183 | 11.7 |
| ss_cold | 0.0063 | 513 | 513 | 511 | 513 | 0 | 35 | 231 | 14.7 |
| ff_hot | 9.39 | 518 | 518 | 516 | 518 | 0 | 35 | 188 | 12.0 |

The command was `signoff sim signoff/skybisar.toml sleep --corner C`, one corner a call, with the logic's WAKE_CYCLES at 16, on a machine that other runs shared (the ss_cold run beside the fault check). The input is +2.55 mV at tt and ss_cold and +14.16 mV at ff_hot, 0.27 to 0.34 LSB from the nearest transition of any prediction. 35 cycles are 2 synchroniser edges, the power_down flop, 16 cycles of tracking and one conversion. The rows sleep_current (0.5 uA at tt and ss_cold), sleep_current_hot (10 uA at ff_hot) and wake_code (1 LSB at all three) read this bench.

At ff_hot the 9.39 uA is leakage of devices that are off in sleep, mostly short PMOS. Block decks in the sleep state at ff_hot put 5.6 uA in the 28 sampling switches (their input inverters' pull-ups and the well switches to vdd, 0.7 uA of which flows out through the input pins), 2.9 uA in the 36 drivers, 0.15 uA in top_switch and 1.1 uA in the preamplifier, the divider and the latch together. The row keeps 6 % of margin there, so a later change to the switches or drivers must watch it.

The planted fault reference_left_on ties the gate of xfoot to vdd, so the reference resistor stays on in sleep and draws its current from vdd through xpark. Applied to a copy of the project, the sleep bench at tt read 14.99 uA against 0.5 uA, and the codes were still exact.

The changes leave the comparator as it was. Before and after, with nominal devices:

| Figure | Before | After |
|---|---|---|
| preamp_gain at ff_hot, 125 C | 4.6200 | 4.6174 |
| preamp_gain at ff_hot, 125 C, 1.62 V | 4.0910 | 4.0885 |
| comparator noise at ff_hot, 125 C (mV rms) | 0.30001 | 0.30013 |
| tail Vsd at tt, -40 C (V) | 0.2465 | 0.2476 |
| hysteresis at tt (mV) | 0.01286 | 0.01287 |
| conversion at tt | 8 codes exact, 0.137 mW | 8 codes exact, 0.1369 mW, 13.5 s per us |

The gain falls by 0.06 %, through the foot switch's drop: with a 2 um foot it fell by 0.13 %, with a 40 um foot by 0.03 %, and a header ten times wider changed nothing. The noise and gain rows came from `signoff sim signoff/skybisar.toml comparator_noise --corner tt,ff_hot` and the hysteresis from `signoff sim signoff/skybisar.toml preamp_hysteresis --corner tt --samples 0`, on this revision and on a copy of the commit before it. With samples the hysteresis row reads 0.0117 to 0.0136 mV at tt, but its mismatch draws moved, because the new devices in vcm_divider come before the preamplifier in netlist order. The conversion ran on a copy with the new cells and the logic before its sleep ports (power_down tied to sleep), because the merged logic holds valid low through the fill after trim_load and the conversion bench still expects codes during it.

### Wake count

At wake the mirror gate of the tail comes back first. It starts at vdd and is within 0.1 mV of its level two cycles after power_down falls, so the tail current is back by then at every corner. vbias, and with it the gates and the tail node, climbs from near vss through the replica chain. The gates then push 2 x 0.5 pF times vbias into vcm through the coupling capacitors and the closed top switch, which lifts vcm by 60 to 115 mV, and vcm returns with the divider's time constant of about 1 us. vbias follows vcm back through the same capacitors, so it settles at that pace too. The table gives each node's distance from its settled level at the sampling instant of the first conversion, W cycles after power_down falls (a block deck of vcm_divider, preamp, latch and top_switch with 1.2 pF of array on each top plate, nominal devices, run on the first cut of the sleep switches with a 4 um header at l 0.15):

| W | vbias, tt / ss_cold / ff_hot (mV) | vcm, tt / ss_cold / ff_hot (mV) |
|---|---|---|
| 0 | -151 / -129 / -151 | +89 / +59 / +114 |
| 8 | -17.4 / -19.7 / -13.5 | +76 / +57 / +87 |
| 16 | -5.9 / -6.1 / -5.3 | +52 / +41 / +55 |
| 32 | -2.3 / -2.3 / -2.0 | +23 / +21 / +22 |
| 48 | -1.0 / -1.1 / -0.8 | +10 / +10 / +9 |
| 64 | -0.46 / -0.56 / -0.32 | +4.6 / +5.1 / +3.4 |
| 96 | -0.09 / -0.14 / -0.05 | +0.9 / +1.2 / +0.5 |

The whole-circuit sleep bench agrees: with 16 cycles it read vbias 4.8 mV (ss_cold) to 5.2 mV (ff_hot) below its level before sleep, and vcm 26 to 46 mV above.

vcm and vlsb only move the common mode of the top plates and the level of the P LSB node at the sampling instant, which the differential charge does not see. vbias moves the gates' common mode, and through the pair's mismatch that moves the offset. We measured it with a copy of the comparator offset deck in which power_down falls W cycles before cycle 0 of the conversion, with the top switch and 1.2 pF of array on each top plate, and a binary search down to 2.4 uV. This copy and the block deck above ran in ngspice on signoff's header of each corner (samples from `signoff sim signoff/skybisar.toml preamp_hysteresis --samples 2`, tt moved to 27 C) and are not kept in the repository. Shifts of the trip point against W = 96, at the top plates, on samples 1 and 2:

| W | tt (uV) | ss_cold (uV) | ff_hot (uV) |
|---|---|---|---|
| 2 | +16, -224 | +9, -179 | +23, -327 |
| 8 | +7, -108 | +7, -96 | +9, -142 |
| 16 | +5, -52 | +2, -45 | +5, -75 |
| 32 | +2, -22 | 0, -20 | +2, -29 |

Sample 2 carries an offset of -5.0 mV (1.4 sigma), sample 1 +3.5 mV, and the shift grows with the part of the offset that depends on the common mode. Scaled from sample 2 to a 4 sigma offset, 16 cycles move the trip point by up to 0.1 LSB at ff_hot and 32 cycles by 0.04 LSB. The gates also start the first conversion that much lower, and the gate floor on the extracted array at ss_cold has only 5 mV to spare.

We recommend WAKE_CYCLES = 48 (3 us). vbias is then within 1.1 mV of its level at every corner, the trip point moves by about 0.02 LSB at a 4 sigma offset, and the gate floor keeps its margin. The first code after the wake was exact with 16 cycles at all three corners, so 16 is enough for the planted input of the sleep bench but not for the margins above. A copy of the project with WAKE_CYCLES at 48 ran the sleep bench at ss_cold (with the 2 um foot switch of an earlier cut): the first code was exact after 67 cycles, with vbias 1.09 mV below and vcm 5.6 mV above their levels before sleep, in 216 s of CPU.

The logic now waits 48 cycles. With that count, the table fill at one site a cycle and the sequencer at rest through the fill, the sleep bench read at tt 0.01698 uA in sleep, the first valid code 67 edges after sleep fell and exact (513), in 157 s of CPU, and at ss_cold 0.00629 uA, 67 edges and exact, in 277 s while two flows shared the machine (`signoff sim signoff/skybisar.toml sleep --corner tt`, and `--corner ss_cold` on the cut before the rest through the fill).

## Idle while tracking

The preamplifier's sleep pin could also turn it off during cycles 0 to 3 of every conversion and back on at the rising edge of cycle 4, 31 ns before the gate reset opens and 94 ns before the first decision. We measured this on copies of the comparator decision and comparator offset decks with the pin driven that way and compared them with the same decks and the pin low. The logic was not changed for it, and the two copies, run in ngspice on signoff's header of each corner as above, are not kept in the repository.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdd current of preamplifier, taps and latch while tracking, on / off (uA) | 61.6 / 2.4 | 34.6 / 1.5 | 97.7 / 4.8 |
| saving at 1 MS/s, restart charge included (mW) | 0.030 | 0.015 | 0.050 |
| wrong decisions of 0.1 mV trials, on / idle | 0 / 0 | 0 / 0 | 0 / 0 |
| slowest 0.1 mV decision, on / idle (ns) | 0.999 / 1.006 | 2.94 / 3.08 | 0.580 / 0.583 |
| preamplifier output at the first 0.1 mV trial, on / idle (mV) | 0.528 / 0.528 | 0.520 / 0.506 | 0.456 / 0.459 |
| offset at the top plates, sample 1, on / idle (mV) | +2.78 / +2.20 | +2.92 / +2.87 | +2.55 / +1.03 |
| offset at the top plates, sample 2, on / idle (mV) | +0.14 / -34.2 | +0.44 / +2.27 | -0.64 / -110.3 |

The saving is 22 % of the converter's 0.137 mW at tt. The tail itself is back within two cycles (its current is 4 % low at ss_cold two cycles after the restart, which shows as the slower decision), but the outputs restart from vss through the diode loads, and the cross-coupled loads amplify the mismatch of that restart. On sample 2 the stage was still held to one side when the latch fired, so the trip point moved by 34 mV at tt and 110 mV at ff_hot, far beyond the 10 mV of the comparator_offset row and the trim search. preamp_hysteresis, a slow sweep of a running stage, cannot see this. The offset runs used a ±200 mV bracket where the ±20 mV of the bench found no trip point.

We do not keep it. The 0.03 mW would need a longer restart than the one cycle that track leaves before sampling, or loads that cannot hold a state at low current, and either is a change to the preamplifier and the logic with its own offset record.

## Input load

`benches/input_load.sp` holds one input's whole load while tracking: the 14 sampling switches with their wells, the array (the extraction in skybisar.toml), the drivers off beside the MSB plates and holding the LSB section at its code-0 state, top_switch closed onto the taps, and the preamplifier's coupling capacitors on the top plates. The P input is stepped from 0 to 1.2 V in 50 mV steps with the N input at its complement about 0.6 V, and at each level an AC run at 1 MHz on one pin at a time gives its capacitance. The pins are driven straight, without the 100 ohm source.

    signoff sim signoff/skybisar.toml input_load --corner tt,ss_cold,ff_hot -j 2

| Corner | 0.2 V (pF) | 0.6 V (pF) | 1.0 V (pF) | Largest from 0 to 1.2 V (pF) |
|---|---|---|---|---|
| tt | 4.45 | 4.63 | 4.84 | 4.92 at 0.90 V |
| ss_cold | 4.72 | 4.48 | 4.37 | 4.88 at 0 V |
| ff_hot | 4.30 | 4.82 | 4.88 | 4.91 at 0.85 V |

The N input reads the same as the P input at the same level, within 0.1 fF. Of the 4.45 to 4.84 pF at tt, the switches alone gave 3.29 to 3.67 pF in the earlier AC run and the sampled MIM is 1.19 pF, so the rest of the path (drivers' junctions, wiring of the extraction) adds little. Each input therefore loads its source with 4.3 to 4.9 pF over its range at the three corners.

The same deck then runs a transient through the bench's 100 ohm at 0.2, 0.6 and 1.0 V. sample_top falls at 10 ns (the sampling instant), and track falls at 41.25 ns, where drive rises and the plates take the first trial (P9 and S5 to vref on the P array, the other MSB plates on the N array). The charge is integrated over 5 to 40 ns and over 40 to 80 ns, and is counted positive when it flows back into the source.

| Corner | Top switch opening (fC) | Sampling switches opening, P input at 0.2 / 0.6 / 1.0 V (fC) | N input at 1.0 / 0.6 / 0.2 V (fC) |
|---|---|---|---|
| tt | -5.5 | 504 / 651 / 754 | 746 / 733 / 656 |
| ss_cold | -4.2 | 573 / 671 / 371 | 370 / 730 / 681 |
| ff_hot | +5.3 to +37 | 406 / 813 / 1252 | 1239 / 951 / 621 |

The opening of the top switch, which fixes the sampled charge, moves at most 37 fC through each input. The sampling switches' own opening and the first trial push 0.37 to 1.25 pC back into the source, because about 2.3 mm of pass gate on each input releases its channel charge while the plates begin to move. The codes do not see it, because the charge is fixed half a cycle earlier, but the source must take up to 1.25 pC in about 2 ns once a conversion. A run at one corner takes about 110 s of CPU, most of it in the three transients.

## Drawn comparator, reset switches and taps

The preamplifier, the latch, top_switch and vcm_divider are drawn (layout/), each with its own configuration of kind analog, and signoff/skybisar.toml lists all five drawn blocks with their layout keys, so every bench of the converter simulates their extraction. The sampling switches and the drivers are still schematics. The top level's wire loads (cells/sar_adc.spice, "WIRE LOADS") are all routes between blocks, from the array edge to the preamplifier and top_switch, from the preamplifier to the latch and from the latch to the logic, so they stay as estimates.

### Benches made independent of device names

Extraction renumbers devices and keeps only labelled nets, so the benches that read devices were changed before the layout keys went in, and every net a bench probes is labelled in its layout (gate_p, gate_n, tail and bias in the preamplifier; clock, decide_p, decide_n, node_p, node_n and tail in the latch).

- comparator_noise reads the latch's gm from a kit NMOS of the input device's size whose gate, drain and source follow the input device's nodes through unity buffers, and the regeneration threshold from a kit PMOS of the cross-coupled size. On the schematic the replica's gm integral agrees with the device's within 0.1 % at every run, and the noise figure with it (0.300137 against 0.300135 mV rms at the worst run).
- ktc_noise measures the gate node with a differential AC current into the gates while capacitors switched in by `alter` hold the top plates, instead of reading the coupling MIM. On the schematic it gives the same node as before (0.61585 pF at tt, -40 C).
- The offset known answer of the trim widens the gate_n side of the preamplifier's pair by its nets, so that every finger of the extraction is widened.
- The faults preamp_load_widths and coupling_tenth, and reference_left_on, patch layout/preamp.tcl and cells/preamp.spice together and build with `make gds`, so that LVS matches and the extraction carries the fault.

### Latch symmetry and finger width

The first drawn latch tripped at +3.90 mV at tt on its own, against 0 mV for the schematic, from wiring that the two halves did not share. Sensitivities measured on its extraction, per 0.1 fF added to the P side only:

| Coupling | Trip point shift (mV) |
|---|---|
| decide node to the clock | +1.27 |
| node to the clock | +1.07 |
| node_p to decide_n | +0.83 |
| node to a fixed net | +0.63 |
| tail to node_p | +0.52 |
| decide node to a fixed net | +0.35 |

The core is now drawn for one half and painted again mirrored, with each pair interdigitated so that the mirror exchanges its nets and with the clock down the axis. With the clock's metal3 run only west of the axis it tripped at 0.190 mV, and with the run carried east to the same length at 0.103 mV at tt.

The mirrored core first drew the pairs in 1 um and 0.5 um fingers. Over 48 mismatch samples of a diode-connected device at tt the kit's model gives narrow fingers more spread than one device of the same total width:

| Device | One device (mV) | Fingers as first drawn (mV) | Fingers as drawn now (mV) |
|---|---|---|---|
| NMOS 4/0.15 at 10 uA (input pair) | 6.46 | 10.29 (4 × 1 um) | 6.46 (2 × 2 um) |
| NMOS 2/0.15 at 5 uA (cross pair) | 11.15 | 23.70 (4 × 0.5 um) | 15.65 (2 × 1 um) |
| PMOS 2/0.15 at 5 uA (cross pair) | 8.52 | 8.16 (4 × 0.5 um) | 7.24 (2 × 1 um) |
| PMOS 80/0.18 at 25 uA (preamplifier pair) | 1.57 | 1.55 (16 × 5 um) | 1.55 |

With the narrow fingers the comparator's 64-sample offset sigma at the top plates was 4.49 mV, with one sample at 12.3 mV. The latch's own trip point over 64 samples now has a sigma of 10.97 mV, against 9.83 mV for the schematic and 12.30 mV with the narrow fingers. The NMOS cross pair in 2 × 1 um is the rest of the gap, and one 2 um finger a side would close it.

The drawn latch rows (`signoff run signoff/strongarm_latch.toml`): 0.1 mV about the trip point is decided in 1.93 ns at tt, 6.86 ns at ss_cold and 1.17 ns at ff_hot (20 ns allowed), against 1.03 ns at tt on the schematic. Each decide node carries 0.53 to 0.55 fF to the clock where the decide verticals cross the clock track and the precharge gates. The trip point is +0.063, +0.054 and +0.083 mV, and 3 mV planted on in_p reads -2.944 mV.

### Offset record on the extraction

`make offset` on the drawn comparator (64 samples at tt, `tools/offset_statistics.py`):

| Figure | Schematic | Extraction |
|---|---|---|
| samples | 64, -9.11 to +8.05 mV | 64, -6.07 to +9.58 mV |
| mean | -1.03 mV | +0.80 mV |
| sigma | 3.47 mV | 3.45 mV |
| 4 sigma at the input | 6.59 LSB | 6.54 LSB |
| nominal devices | -0.001 mV | +0.148 mV |

The two records draw different devices, because the drawn blocks have other device counts and vcm_divider's MIM is now two halves. The largest sample, 9.58 mV, is inside the 10 mV of the comparator_offset row. The nominal figure is the trip point of the known-answer run without its planted shift, and the comparator_offset_known_answer row now judges the shift against it (-4.995 mV for 5 mV at tt, ss_cold and ff_hot).

### Rows before and after

Before is the clean-clone CI run on commit b15c2c7 (the comparator, top_switch and vcm_divider as schematics, the array extracted). After is the clean-clone CI run on commit bc350de, with all five blocks extracted. Both signed off.

| Row | Limit | Before | After |
|---|---|---|---|
| comparator_noise | 0.6 mV rms | 0.300 (ff_hot, 125 C) | 0.243 (ss_cold, 125 C) |
| preamp_gain | at least 4 | 4.62 (ff_hot, 125 C) | 4.75 (ss_cold, 125 C) |
| preamp_gain_low_supply | at least 4 | 4.09 (ff, 125 C, 1.62 V) | 4.75 (ss_cold, 125 C) |
| comparator_offset, samples 1 and 2 | 10 mV | 0.14 to 2.92 mV | 1.07 to 6.39 mV |
| comparator_offset_known_answer | -5.2 to -4.8 mV | -4.999 mV (trip point) | -4.995 mV (shift) |
| preamp_hysteresis | 0.1 mV | 0.0073 to 0.020 mV | 0.0114 to 0.0242 mV |
| ktc_input_noise | 0.25 mV rms | 0.232 | 0.232 |
| conversion_typical, conversion_corners | 2 LSB | 0 | 0 |
| code_offset | 1 LSB | 0 | 0 |
| power | 0.7 mW | 0.137 mW | 0.144 mW |
| gate and top floors | above -0.1 V | -0.0606 V | -0.0359 V |
| trim_difference | 0.75 LSB | 0.242 | 0.232 |
| trim_integration | 0.75 LSB | 0.240 | 0.232 |
| trim_known_answer | 0.75 LSB | 0.134 | 0.134 |
| trim_offset_known_answer | 0.75 LSB | 0.116 (-18.55 mV planted) | 0.134 (-18.41 mV planted) |
| model_dnl | 0.5 LSB | 0.245 | 0.249 |
| model_sndr | at least 56 dB | 60.18 dB | 60.40 dB |
| model_agreement | 1 LSB | 0 | 0 |
| sleep_current, tt and ss_cold | 0.5 uA | 0.0170, 0.0063 | 0.0218, 0.0109 |
| sleep_current_hot | 10 uA | 9.39 | 9.39 |
| wake_code | 1 LSB | 0 | 0 |

comparator_noise is the specification's row on the schematic. The schematic's own figure now, with every block a schematic, is 0.300 mV rms at ff_hot, 125 C (`signoff sim signoff/skybisar.toml comparator_noise --corner tt,ss_cold,ff_hot --schematic`), and the extraction meets the row with 0.243 mV. The drawn latch integrates longer before it regenerates, because its decide nodes carry 0.5 fF more each to the clock, so the window over which the preamplifier's noise counts is narrower.

The faults on the drawn preamplifier were caught in the same run: preamp_load_widths by preamp_hysteresis (2.0 to 15.2 mV), coupling_tenth by model_sndr (55.45 dB at ff_hot, 125 C) and by the preamplifier's own gain row, reference_left_on by sleep_current (11.9 and 14.5 uA), and the layout slip preamp_gate_beside_reset by comparator_offset. That slip lays about 49 um of a gate_p strap along the hold line (about 5 fF), and the trip point read +18.0 mV at tt and +14.7 mV at ss_cold on sample 1, and lay beyond the bench's 20 mV range on the other four runs.

The conversion runs took 19.0 to 20.3 s of CPU per simulated us in that CI run, with `make planted` running beside it, and 12.6 to 13.4 s in a second clean-clone CI run on commit 3acacac with nothing else running (140 CPU minutes in all), against 10.0 to 10.3 s on the extracted array alone. Four conversion runs side by side at tt, each from a copy of the configuration with one block's layout key removed, split the cost:

| Blocks drawn | CPU s per simulated us |
|---|---|
| all five | 11.5 |
| all but vcm_divider | 11.5 |
| all but the latch | 11.0 |
| all but the preamplifier | 8.8 |

The preamplifier's extraction (106 devices and 104 capacitors, against 20 devices in its schematic) is most of the cost.
