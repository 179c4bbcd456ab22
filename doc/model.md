# Behavioural model

The model converts with the drawn array's capacitances, the production trim procedure and the selection rule of the logic, and adds the comparator, kT/C and switch errors that the block benches give at the same corner. It runs as the command bench `model` (`python3 -m skybisar.model_bench`), which simulates its blocks itself through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and then runs 200 capacitor-mismatch instances.

## Equations

Each array's top node sees its MSB components (P3 to U) directly and the LSB section (T, P0 to P2) through the bridge. With C_k the capacitance of component k on one array, Cb the bridge, Cp the LSB node's own load and C_x the top node's load outside the components, we use

- LSB node: C_L = C_T + C_P0 + C_P1 + C_P2 + Cb + Cp
- top node: C_top = sum of C_k over P3 to U + Cb (C_L − Cb) / C_L + C_x
- top step per volt on plate k: a_k = C_k / C_top for the MSB section, a_k = C_k Cb / (C_L C_top) for the LSB section
- sampled share: s = (sum of C_k over P3 to U) / C_top

The P array takes the assembly and the N array its complement, except T, which stays low on N. U samples on both arrays and goes to vss on P and to vref on N. The residue at the comparator, referred to the input in LSB, is then

    r = g·v_in / LSB + (v_cm (s_p − s_n) + v_ref s_n) / (LSB·k) − sum of W_k b_k − offset + noise

with k the ktc bench's input_to_top, g = (s_p + s_n) / (2k), and W_k = v_ref (a_k,p + a_k,n) / (LSB·k), or v_ref a_T,p / (LSB·k) for T. A trial keeps its bit when r ≥ 0. Matched ideal arrays give W = 8 for an MSB unit, 1 for P0, 0.5 for T and a constant of 512, so the code is floor(v_in / LSB) + 512.

A test conversion of production trim starts from mask A and moves to mask B and the kept search bits, so its residue is the sum of W_k over (A − B − search) less the offset. The search runs from the highest component index down, as the logic does. Each instance first makes one offset test conversion (U sampled alone, searched with P3) and then measures every difference about the pedestal of 0, 8 or 16 LSB that this code picks. The codes go through `skybisar.trim` (choose_pedestal, search_value, measured_difference, integrate, remove_bias, words) unchanged. Conversion plates come from `model/selection.py`: the assembly of each trial code is looked up in a table that `selected_components` fills once per instance's words.

## Parameters

| Parameter | Source in the run | Use |
|---|---|---|
| MIM per area and edge bias | plain capacitors set to the kit's `sw_cap_mim_ca` and `sw_cap_mim_dw` at the corner | C = ca (w + dw)(l + dw) for every extracted MIM |
| Unit mismatch | 1000 kit units at the drawn unit's size, relative sigma | each device drawn with sigma scaled by the root of the unit's area over its own |
| Couplings, bridge, Cp | extracted cdac_array in `$SIGNOFF_NETLIST`, grouped as the trim bench does | added to the components, the bridge and the LSB node |
| LSB node route and reset junction | the top level's estimates (0.5 fF and 0.3 fF); the drawn top_switch's wiring on the LSB nodes is left out | in Cp |
| C_x | set so that the nominal array samples the ktc bench's input_to_top | lumps the preamplifier input, route and switch junctions |
| Comparator noise | comparator_noise `input_noise_mv` (an estimate, top plates) | per decision, divided by input_to_top |
| Offset | mean −1.03 mV and sigma 3.47 mV at the top plates, 64 samples at tt (`make offset`), typed into model/parameters.py | drawn for each instance, fixed, divided by input_to_top |
| kT/C | ktc_noise `ktc_top_mv`, `ktc_gate_mv`, `input_to_top`, `top_to_gate` | per conversion, √((top/k)² + (gate/(t·k))²) at the input |
| Switch distortion | switch_distortion record, split into fundamental and rest | the rest applied by the input sine's phase |

A sample run carries mismatch in every device, so the weights are computed from geometry and the corner's per-area parameters rather than simulated, and the model draws its own mismatch for each instance. A nominal run sees no unit mismatch, so its 200 instances differ only in noise and offset.

The offset is drawn for the same reason. One run's comparator sample would give all 200 instances one offset, and the trim's pedestal choice would then be tried once. The 64-sample statistics are from tt and are used at every corner. The two mismatch samples of the comparator_offset row differ by less than 0.5 mV between tt, ss_cold and ff_hot, so the spread moves little with the corner.

The switch bench samples one period of a 31/64 sine at −0.2 dBFS at 64 evenly spaced phases. The error beyond the fundamental is interpolated over phase and added to the model's 2003/4096 sine at the same amplitude, so every harmonic that the bench sees is kept, not only HD2 and HD3. At ss_cold and −40 C this error is 0.31 mV rms against 0.03 mV for HD2 and HD3 alone.

## Instances and measurements

Instance i of a run draws from `numpy.random.default_rng([SIGNOFF_SEED, i])` (seed 0 in a nominal run): the unit errors of every active MIM on both arrays, then the comparator offset, then the noise of the trim's test conversions, then the noise of the sine record. Reruns repeat and the two mismatch samples differ.

- Trim: one offset test conversion, then 12 differences in both polarities about the chosen pedestal, 64 repeats each (`trim.REPEATS`), kT/C per repeat and comparator noise per decision as dither. `--repeats N` runs another count for comparison.
- Exact words: the integration, zero-sum step and rounding of the trim applied to the instance's true differences, taken from its weights. `word_error_lsb` is the rms of the words less the exact words over all 13 words of all 200 instances. `worse_after_trim_exact` counts the instances whose worst DNL with the exact words is larger than without trim, which is the floor that the selection rule sets by itself.
- DNL and INL: code transition levels found by bisection (40 halvings) on the noiseless converter, end-point line.
- SNDR: 4096 samples at 2003/4096 of the sample rate, −0.2 dBFS, no window, with offset, distortion, kT/C and comparator noise.
- Noise split: quantization is the ideal quantizer's record, mismatch is the noiseless record's error less quantization (the value that 190 instances reach or beat), and the comparator, kT/C and distortion figures are the values applied.

The p95 and p5 figures are the values that 190 of 200 instances reach or beat. `model.converter.dc_codes` gives codes of DC inputs for one instance, given weights and trim words, with noise off, and `model.converter.netlist_weights` gives the extracted array's weights with nominal devices at the run's corner.

## First figures

Each row is mismatch sample 1 of `signoff sim signoff/skybisar.toml model -j 1 --out build/model`, which runs the model rows' three corners, two temperatures and two samples. All figures are from the model. The noise columns are mV rms at the input.

| Corner | Temp (C) | DNL p95 (LSB) | untrimmed | SNDR p5 (dB) | quant. | comp. | kT/C | mismatch | dist. | worse after trim | worse, exact words | word error (LSB rms) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.198 | 0.264 | 61.00 | 0.678 | 0.200 | 0.162 | 0.112 | 0.057 | 35 | 22 | 0.0288 |
| tt | 125 | 0.198 | 0.264 | 60.40 | 0.678 | 0.317 | 0.209 | 0.116 | 0.038 | 37 | 23 | 0.0273 |
| ss_cold | −40 | 0.196 | 0.250 | 60.38 | 0.678 | 0.193 | 0.148 | 0.111 | 0.306 | 32 | 28 | 0.0289 |
| ss_cold | 125 | 0.200 | 0.250 | 60.52 | 0.678 | 0.308 | 0.191 | 0.114 | 0.035 | 41 | 29 | 0.0265 |
| ff_hot | −40 | 0.219 | 0.286 | 60.84 | 0.678 | 0.223 | 0.179 | 0.125 | 0.075 | 43 | 22 | 0.0281 |
| ff_hot | 125 | 0.224 | 0.286 | 60.18 | 0.678 | 0.343 | 0.232 | 0.126 | 0.061 | 43 | 22 | 0.0278 |

Over both samples the twelve runs give DNL p95 of 0.196 to 0.245 LSB (worst at tt, −40 C, sample 2), SNDR p5 of 60.18 to 61.00 dB, 25 to 43 instances worse after trim and 18 to 29 with exact words. Every run meets dnl_p95 ≤ 0.5 LSB and sndr_p5 ≥ 56 dB, and the 59 dB stretch row too. Of the 200 instances, 195 to 199 take the 8 LSB pedestal, up to 5 the 0 LSB one and at most 1 the 16 LSB one. One run takes 13 to 17 s of ngspice and 3.4 to 4.0 s of Python.

The clean-clone CI run of the README (commit b15c2c7, with the sleep switches in the preamplifier and the divider) gave over its 12 runs a DNL p95 of 0.188 to 0.245 LSB, 0.250 to 0.315 LSB before trim, SNDR p5 of 60.18 to 61.02 dB, word errors of 0.026 to 0.030 LSB rms, 23 to 44 instances worse after trim and 18 to 28 with exact words. With the comparator, top_switch and vcm_divider drawn, the clean-clone CI run on commit bc350de gave DNL p95 of 0.193 to 0.249 LSB, 0.250 to 0.315 LSB before trim, SNDR p5 of 60.40 to 61.05 dB (the worst at ss_cold, -40 C, where the switch's distortion is largest), word errors of 0.027 to 0.030 LSB rms, 23 to 53 instances worse after trim and 18 to 28 with exact words. Its block decks run on the extraction, whose comparator noise at the input is 0.17 to 0.27 mV rms against 0.18 to 0.34 mV on the schematic.

## Planted coupling slip

In a copy of the project with both preamplifier coupling capacitors typed at a tenth of their area (w=1.56 for w=15.6 in cells/preamp.spice), the model as it stood before the offsets were drawn gave sndr_p5 of 54.99 dB at ff_hot and 125 C on both samples, under the 56 dB limit, and 56.04 to 57.76 dB at tt and 56.88 to 58.14 dB at ss_cold. The smaller coupling divider raises the comparator noise at the input to 0.81 mV and the gate-reset kT/C to 1.0 mV at ff_hot and 125 C. DNL p95 rose to 0.32 LSB and stayed inside its limit.

## Trim against natural mismatch

Natural mismatch is small here (0.21 to 0.23 % per unit), so the untrimmed DNL p95 is already near 0.27 LSB and trim gains 0.05 to 0.08 LSB of it. Each measured difference carries rounding and noise after averaging, and the recursive integration adds these up toward the large components, so the words hold errors that are not in the array. The selection then swaps assemblies whose true values differ by less than that. With 16 repeats a polarity this made the worst DNL grow in 59 to 90 of 200 instances. Production now averages 64 repeats, which halves the noise part of each difference.

The model prints two figures that separate the measurement from the rule. `word_error_lsb` is the rms of the words against the exact words of the same instance, and `worse_after_trim_exact` counts the instances that get worse even with exact words. An independent reference model of the array and the rule, with 0.22 % unit mismatch and about 0.11 LSB of comparator noise at the input, gave the last column. Our runs are tt, samples 1 and 2, where the comparator (0.085 LSB) and kT/C (0.069 LSB) add up to about 0.11 LSB. The 16-repeat rows come from `signoff sim` of a copy of signoff/skybisar.toml whose model command carries `--repeats 16`, at tt alone.

| Figure | tt, −40 C | tt, 125 C | Reference |
|---|---|---|---|
| 16 repeats: word error (LSB rms) | 0.0372, 0.0376 | 0.0397, 0.0402 | 0.034 |
| 16 repeats: against the unrounded exact errors | 0.0339, 0.0340 | 0.0366, 0.0365 | |
| 16 repeats: worse after trim, of 200 | 65, 44 | 71, 67 | 58 |
| 16 repeats: DNL p95 (LSB) | 0.227, 0.252 | 0.239, 0.269 | 0.217 |
| 64 repeats: word error (LSB rms) | 0.0288, 0.0290 | 0.0273, 0.0270 | 0.024 |
| 64 repeats: against the unrounded exact errors | 0.0253, 0.0252 | 0.0237, 0.0236 | |
| 64 repeats: worse after trim, of 200 | 35, 25 | 37, 30 | 37 |
| 64 repeats: DNL p95 (LSB) | 0.198, 0.245 | 0.198, 0.220 | 0.188 |
| exact words: worse after trim | 22, 25 | 23, 25 | 25 |

The figures agree with the reference where they measure the same thing. The word error against the unrounded exact errors matches the reference's within 0.003 LSB. Against the exact words, which are rounded to sixteenths as well, it is about 0.0035 LSB higher, because two roundings then add. The counts of worse instances fall from 44 to 71 with 16 repeats to 25 to 37 with 64, and the floor with exact words is the same 22 to 25. The DNL p95 of sample 1 (0.198 LSB) is close to the reference's 0.188. Sample 2 draws a worse set of arrays: its untrimmed p95 is 0.301 LSB against 0.264 for sample 1, and its trimmed p95 is 0.245 LSB. The p95 of 200 instances moves by a few hundredths between seeds, and the model also adds the extraction's systematic weights and bridge error to every draw.

## Centred trim pedestal

The test conversion's search resolves 0 to 15.5 LSB (an 8 LSB unit, then 4, 2, 1 and 0.5 LSB), so the offset and the difference under test must stay within about 7.75 LSB of the middle. With a fixed pedestal of 8 LSB (U) that left 0.2 LSB at the offset's mean plus 4 sigma. Mean plus 5 sigma of the 64-sample record (−1.03 and 3.47 mV at the top plates) is 8.7 LSB one way and 7.7 LSB the other at the input.

The procedure now starts with one offset test conversion. U is sampled alone and searched with P3, so the code reads 8 LSB less the offset, clipped at 0 and 15.5 LSB. Every difference is then searched about the pedestal that brings a zero difference nearest 7.75 LSB (`trim.choose_pedestal`). The offset left over is at most 4 LSB, so a 2 LSB difference and one step fit for offsets up to about ±12 LSB.

| Offset read (LSB at the input) | Pedestal | Held high while sampling, low after |
|---|---|---|
| −4 and below | 0 LSB | nothing, U stays low |
| −3.5 to +4 | 8 LSB | U |
| +4.5 and above | 16 LSB | S1 for P4, S0 and P5, P5 for S1, U and P4 for levels 3 to 6 |

Production makes the offset test conversion once, and the model does the same for each instance with its own noise. At tt and 5 sigma the choice is 0 LSB for a negative offset and 16 LSB for a positive one.

The project row trim_offset_known_answer (`python3 -m skybisar.trim_offset_known_answer`, tt) runs the known-answer array copy of trim_known_answer (2 LSB planted on P7) with one side of the preamplifier's input pair widened in the run's own netlist, and measures P4, P7 and P8. The side is found by its nets (the PMOS on gate_n with out_p on a diffusion), so the schematic's single device and every 5 um finger of the extraction are widened alike. The same run first finds the offset of that preamplifier with the comparator offset deck. `--gate gate_p` widens the other side instead. The row runs at tt alone, and the bench refuses less than 15 mV. On the schematic preamplifier a ratio of 100.9/80 planted −18.55 mV (the first table below, run before the comparator was drawn). On the drawn preamplifier the ratio is 1.34, which plants −18.41 mV, and the row reads 0.134 LSB with the 0 LSB pedestal (`signoff sim signoff/skybisar.toml trim_offset_known_answer --corner tt`).

| Run | Planted offset (mV, top plates) | Offset read (LSB) | Pedestal | P7 measured against netlist (LSB) | max_difference_error_lsb | CPU (s) |
|---|---|---|---|---|---|---|
| trim_offset_known_answer | −18.55 | −7.5 (clipped) | 0 | +2.000, +1.884 | 0.116 | 110 |
| same, other side widened | +18.55 | +8.0 (clipped) | 16 | +2.000, +1.884 | 0.116 | 128 |
| same as the first, pedestal held at 8 | −18.55 | −7.5 (clipped) | 8 | +0.500, +1.884 | 1.384 | 109 |

The first row is `signoff sim signoff/skybisar.toml trim_offset_known_answer --corner tt`. The second ran the same bench from a copy of the configuration with the other device widened on its command, and the third from a copy whose command replaced `trim.choose_pedestal` with a pedestal of 8 LSB before calling the bench. The row's 0.75 LSB limit is missed by the fixed pedestal, whose plus search reads the top of the range (15.5 LSB) for P7. The searches centre on 8.5 LSB with the 0 LSB pedestal and on 7.0 LSB with the 16 LSB pedestal, so the offset seen at the input is about −8.5 and +9 LSB.

The trim rows on the extracted array with natural mismatch choose the 8 LSB pedestal, because their offsets read ±1.5 LSB. That is more than the comparator offset bench gives for the same samples (+1.17 and −2.66 mV, about 0.6 and 1.3 LSB at the input). The test conversion reads the whole converter in test mode, which the comparator bench alone does not see, and the difference was not traced further.

| Run | Offset read (LSB) | Pedestal | max_difference_error_lsb | max_integrated_error_per_difference_lsb | CPU (s) |
|---|---|---|---|---|---|
| trim, tt, samples 1 and 2 | −1.5, +1.5 | 8 | 0.111, 0.188 | 0.019, 0.016 | 304, 308 |
| trim, ss_cold, samples 1 and 2 | −1.5, +1.5 | 8 | 0.187, 0.153 | 0.023, 0.015 | 350, 366 |
| trim, tt, nominal (`make trim`) | 0 | 8 | 0.216 | 0.015 | 362 |
| trim_known_answer, tt and ss_cold | 0, 0 | 8 | 0.134, 0.053 | | 118, 127 |

The rows are from `signoff sim signoff/skybisar.toml trim --corner tt,ss_cold --samples 2 -j 2` and `signoff sim signoff/skybisar.toml trim_known_answer --corner tt` (and `--corner ss_cold`). The CPU includes the offset test conversion's own deck, which ran for about a minute. `make trim` wrote the same words as before into trim/typical.txt.

Every run keeps its nodes inside the limits. Over all of them the LSB nodes stay between 0.205 and 1.462 V (P) and 0.240 and 1.343 V (N), and the top plates between 0.540 and 0.889 V, against limits 0.1 V beyond the rails. The 0 LSB pedestal leaves U low on P and high on N throughout. The 16 LSB pedestal holds one unit more than U alone.

## Not modelled

- Settling of the bottom-plate drivers and of the reference through its 50 Ω source, and any code-dependent reference error.
- kT/C of the LSB node reset, which reaches the top through the bridge (the ktc bench covers the top plates and the gates only).
- Comparator hysteresis and memory between trials, and noise that differs between trials of one conversion other than by independent draws.
- Distortion at other frequencies or amplitudes than the switch bench's, which is close to the model's sine (484 kHz against 489 kHz).
- Sampling clock jitter.
- Offset from anything but the comparator, and its spread at corners other than tt. On transistors the trim's offset test conversion read ±1.5 LSB on two samples whose comparators give 0.6 and 1.3 LSB.
