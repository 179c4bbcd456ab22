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

A test conversion of production trim starts from mask A and moves to mask B and the kept search bits, so its residue is the sum of W_k over (A − B − search). The search runs from the highest component index down, as the logic does, and its codes go through `skybisar.trim` (search_value, measured_difference, integrate, remove_bias, words) unchanged. Conversion plates come from `model/selection.py`: the assembly of each trial code is looked up in a table that `selected_components` fills once per instance's words.

## Parameters

| Parameter | Source in the run | Use |
|---|---|---|
| MIM per area and edge bias | plain capacitors set to the kit's `sw_cap_mim_ca` and `sw_cap_mim_dw` at the corner | C = ca (w + dw)(l + dw) for every extracted MIM |
| Unit mismatch | 1000 kit units at the drawn unit's size, relative sigma | each device drawn with sigma scaled by the root of the unit's area over its own |
| Couplings, bridge, Cp | extracted cdac_array in `$SIGNOFF_NETLIST`, grouped as the trim bench does | added to the components, the bridge and the LSB node |
| LSB node route and reset junction | the top level's estimates (0.5 fF and 0.3 fF) | in Cp |
| C_x | set so that the nominal array samples the ktc bench's input_to_top | lumps the preamplifier input, route and switch junctions |
| Comparator noise | comparator_noise `input_noise_mv` (an estimate, top plates) | per decision, divided by input_to_top |
| Offset | comparator_offset `offset_mv` (this sample) | fixed, divided by input_to_top |
| kT/C | ktc_noise `ktc_top_mv`, `ktc_gate_mv`, `input_to_top`, `top_to_gate` | per conversion, √((top/k)² + (gate/(t·k))²) at the input |
| Switch distortion | switch_distortion record, split into fundamental and rest | the rest applied by the input sine's phase |

A sample run carries mismatch in every device, so the weights are computed from geometry and the corner's per-area parameters rather than simulated, and the model draws its own mismatch for each instance. A nominal run sees no unit mismatch, so its 200 instances differ only in noise.

The switch bench samples one period of a 31/64 sine at −0.2 dBFS at 64 evenly spaced phases. The error beyond the fundamental is interpolated over phase and added to the model's 2003/4096 sine at the same amplitude, so every harmonic that the bench sees is kept, not only HD2 and HD3. At ss_cold and −40 C this error is 0.31 mV rms against 0.03 mV for HD2 and HD3 alone.

## Instances and measurements

Instance i of a run draws from `numpy.random.default_rng([SIGNOFF_SEED, i])` (seed 0 in a nominal run): the unit errors of every active MIM on both arrays, then the noise of the trim's test conversions, then the noise of the sine record. Reruns repeat and the two mismatch samples differ.

- Trim: 12 differences in both polarities, 16 repeats each, kT/C per repeat and comparator noise per decision as dither.
- DNL and INL: code transition levels found by bisection (40 halvings) on the noiseless converter, end-point line.
- SNDR: 4096 samples at 2003/4096 of the sample rate, −0.2 dBFS, no window, with offset, distortion, kT/C and comparator noise.
- Noise split: quantization is the ideal quantizer's record, mismatch is the noiseless record's error less quantization (the value that 190 instances reach or beat), and the comparator, kT/C and distortion figures are the values applied.

The p95 and p5 figures are the values that 190 of 200 instances reach or beat. `model.converter.dc_codes` gives codes of DC inputs for one instance, given weights and trim words, with noise off, and `model.converter.netlist_weights` gives the extracted array's weights with nominal devices at the run's corner.

## First figures

Each row is mismatch sample 1 of `signoff sim CONFIG model --corner CORNER --samples 2 --at temp=-40,125`, where CONFIG holds the [library] and [[cell]] sections of signoff/skybisar.toml, the three corners of the locked limits and the model bench. All figures are from the model.

| Corner | Temp (C) | DNL p95 (LSB) | untrimmed | SNDR p5 (dB) | quant. | comp. | kT/C | mismatch | dist. (mV rms) | worse after trim |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | −40 | 0.250 | 0.264 | 61.00 | 0.678 | 0.200 | 0.162 | 0.122 | 0.056 | 73 |
| tt | 125 | 0.264 | 0.264 | 60.39 | 0.678 | 0.317 | 0.209 | 0.132 | 0.041 | 80 |
| ss_cold | −40 | 0.239 | 0.250 | 60.37 | 0.678 | 0.193 | 0.148 | 0.115 | 0.312 | 71 |
| ss_cold | 125 | 0.230 | 0.250 | 60.51 | 0.678 | 0.308 | 0.191 | 0.122 | 0.032 | 72 |
| ff_hot | −40 | 0.257 | 0.286 | 60.82 | 0.678 | 0.223 | 0.179 | 0.125 | 0.076 | 59 |
| ff_hot | 125 | 0.274 | 0.286 | 60.18 | 0.678 | 0.343 | 0.232 | 0.135 | 0.050 | 90 |

Every run meets dnl_p95 ≤ 0.5 LSB and sndr_p5 ≥ 56 dB, and the 59 dB stretch row too. One run takes about 25 s of one core, of which 20 s is ngspice (the offset search and the switch transient) and 2 to 5 s is the model.

## Planted coupling slip

In a copy of the project with both preamplifier coupling capacitors typed at a tenth of their area (w=1.56 for w=15.6 in cells/preamp.spice), the same command gave sndr_p5 of 54.99 dB at ff_hot and 125 C on both samples, under the 56 dB limit, and 56.04 to 57.76 dB at tt and 56.88 to 58.14 dB at ss_cold. The smaller coupling divider raises the comparator noise at the input to 0.81 mV and the gate-reset kT/C to 1.0 mV at ff_hot and 125 C. DNL p95 rose to 0.32 LSB and stayed inside its limit.

## Trim against natural mismatch

Natural mismatch is small here (0.21 to 0.23 % per unit), so the untrimmed DNL p95 is already near 0.27 LSB and trim gains little. In 60 to 90 of 200 instances the worst DNL grows after trim, and with nominal devices at ff_hot it grows in 149 (0.07 to 0.18 LSB). Each measured difference carries about 0.04 LSB of rounding and noise after averaging, and the recursive integration adds these up toward the large components, so the words hold errors of about 0.2 LSB that are not in the array. The selection then swaps assemblies whose true values differ by the extraction's systematic differences (up to 0.08 LSB between P9 and S5 plus level 5). The figure stays well inside the limit, and it is printed as `worse_after_trim` so that a change in trim or selection shows.

## Not modelled

- Settling of the bottom-plate drivers and of the reference through its 50 Ω source, and any code-dependent reference error.
- kT/C of the LSB node reset, which reaches the top through the bridge (the ktc bench covers the top plates and the gates only).
- Comparator hysteresis and memory between trials, and noise that differs between trials of one conversion other than by independent draws.
- Distortion at other frequencies or amplitudes than the switch bench's, which is close to the model's sine (484 kHz against 489 kHz).
- Sampling clock jitter.
