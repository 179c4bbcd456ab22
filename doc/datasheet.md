# skybisar datasheet

skybisar is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on SKY130, meant for on-die rail and thermal telemetry. The input is sampled on the bottom plates of two bridged capacitor DACs, one for each input, and resolved in ten trials by an AC-coupled preamplifier and a StrongARM latch. Each DAC carries a second set of MSB components that overlaps the primary one. Production trim stores the measured error of every MSB-section component as a word, and the logic uses those words to pick, trial by trial, the assembly of components with the least stored mismatch (after "A Bio-inspired Redundant Sensing Architecture", Nguyen, Xu and Yang).

Full scale is ±1.2 V differential at a 0.6 V common mode, so 1 LSB is 2.34 mV. The code is offset binary, floor((vinp − vinn) / LSB) + 512, clipped to 0 and 1023. The macro runs from a 1.62 to 1.98 V supply and a 1.2 V reference over -40 to 125 C. Each input must stay below vref + 0.5 V, also while tracking, because the plate drivers' vref PMOS sits in an n-well tied to vref.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, and ground |
| vref | input | 1.2 V reference (the benches drive it through 50 Ω) |
| vinp, vinn | input | analog inputs, 0.6 V common mode, ±1.2 V differential full scale (the benches drive each through 100 Ω) |
| clk | input | 16 MHz clock |
| rst_n | input | asynchronous reset, active low |
| code[9:0] | output | conversion result, offset binary. In test mode it carries the kept search bits. |
| valid | output | high for one cycle when code holds a completed normal conversion |
| trim[129:0] | input | 13 trim words, signed Q6.4 (1/16 LSB), word k on bits 10k to 10k+9 |
| trim_load | input | load strobe for the trim words |
| test_mode | input | selects test conversions, used by production trim |
| test_a[17:0], test_b[17:0], test_search[17:0] | input | trim masks by component index |
| sleep | input | active high, asynchronous: stops every static current from vdd and holds the converter in track |

In the SPICE netlist (cells/sar_adc.spice) every bus is flattened to one pin a bit, bit 0 first (code0 to code9, trim0 to trim129).

## Conversion

A conversion takes 16 cycles of the 16 MHz clock (62.5 ns each), so the rate is 1 MS/s.

| Cycle | Action |
|---|---|
| 0 to 4 | Track. The MSB plates follow the inputs, the top plates sit at vcm and the preamplifier gates at vbias. valid is high in cycle 0 when code holds the previous normal conversion. |
| 4, falling edge | The top plates and the gates are released. This is the sampling instant. |
| 5 | The bottom switches open and the drivers apply the first trial. |
| 5 to 14 | Trials for bits 9 to 0. The latch fires at each falling edge and its decision is registered at the next rising edge. |
| 15 | Last decision registered and code assembled. |

The code of an input sampled in cycle 4 appears with valid in cycle 0 of the next conversion. The inputs must stay steady from the sampling instant until the last decision at the falling edge of cycle 14. A step in that time couples through the off sampling switches and the drivers into the held plates and can move the code, so a multiplexer ahead of the converter switches in cycle 15 or while the converter tracks. Codes from reset and from test mode are never flagged valid.

After power-up, rst_n must be held low for 3 µs. The vcm tap sees the top plates through about 200 kΩ and recovers from their power-up charge with a time constant of about 0.9 µs. The third rising edge after rst_n rises begins the first cycle 0.

## Sleep

Rail and thermal telemetry is read in bursts, so the converter can sleep between them. While sleep is high the preamplifier's tail and reference, the replica that sets the preamplifier's gate bias and every other static current from vdd are off, the latch rests in precharge and the plates track the inputs. The vcm and vlsb taps stay on, because they are fed from vref and keeping them on spares the 0.9 µs recovery of vcm. The trim words' assembly table is kept, and only rst_n clears it. The clock must keep running.

| Event | Behaviour |
|---|---|
| sleep rises | two rising edges later the bias turns off and the sequencer parks in track; a conversion under way is dropped and never flagged valid |
| sleep high | code holds, valid stays low, vdd draws leakage only |
| sleep falls | two rising edges later the bias turns on, the converter tracks for 48 cycles (3 µs) while vbias settles, then cycle 0 begins |
| first valid code | 67 rising edges after sleep falls: synchroniser, 48 cycles of tracking, one conversion |

The 48 cycles leave vbias within 1.1 mV of its level at every corner, which moves the trip point by about 0.02 LSB at a 4 sigma comparator offset (Corners and crossings, "Wake count"). A sleep that interrupts the table fill after trim_load restarts the fill at wake, and conversions begin once it ends.

## Trim

Trim measures each MSB-section component against its predecessors and turns the 12 differences into 13 words. The components are numbered as follows, and the same index selects a bit of each mask.

| Index | 0 | 1 to 3 | 4 | 5, 7, 9, 11, 13, 15 | 6, 8, 10, 12, 14, 16 | 17 |
|---|---|---|---|---|---|---|
| Component | T | P0 to P2 | P3 | P4 to P9 | S0 to S5 | U |
| Weight (LSB) | 0.5, search only | 1, 2, 4 | 8 | 8 to 256 | 8 to 256 | none, samples only |

P4 and S0 are measured against P3, and each of P(j+3) and S(j−1) for j = 2 to 6 against the pair P(j+2), S(j−2). Every difference is measured in both polarities so that the comparator offset cancels.

We run it as follows:

1. Park both inputs at 0.6 V.
2. Raise test_mode. The first rising edge that samples it high requests test mode and the next one begins the first test conversion (t0). A test conversion takes 10 cycles (t0 to t9).
3. Make one offset test conversion with the masks of `skybisar.trim.offset_masks()`. It samples U alone and searches with P3, so its code reads 8 LSB less the comparator offset. `trim.choose_pedestal(code)` picks the pedestal of 0, 8 or 16 LSB that leaves the least offset for the differences.
4. For each difference and polarity, apply the three masks that `trim.test_masks(difference, polarity, pedestal)` returns: test_a holds the plates high while sampling, test_b the plates high after sampling, and test_search the components that the search uses. The logic registers the masks at t0, so they must be steady half a cycle before it and through the conversion.
5. Read code[9:0] after the search, from half a cycle after the rising edge of t9. Its set bits are the kept search components, at their own indices.
6. Average 64 repeats of each polarity (`trim.REPEATS`), with the comparator noise as dither, and turn the differences into words with `skybisar.trim`.
7. Put the words on trim[129:0], pulse trim_load and lower test_mode. The logic rebuilds its assembly table from the words with the sequencer at rest, and cycle 0 begins 218 rising edges after the first one that samples trim_load high. No conversion from a partly rebuilt table is made, so none has to be discarded.

```python
from skybisar import trim

pedestal = trim.choose_pedestal(test_conversion(*trim.offset_masks()))
measured = {}
for difference in trim.differences():
    plus = [test_conversion(*trim.test_masks(difference, 1, pedestal)) for _ in range(trim.REPEATS)]
    minus = [test_conversion(*trim.test_masks(difference, -1, pedestal)) for _ in range(trim.REPEATS)]
    measured[difference.component] = sum(
        trim.measured_difference(a, b, difference) for a, b in zip(plus, minus)) / trim.REPEATS

estimate, _ = trim.integrate(measured)
words = trim.words(trim.remove_bias(estimate))  # P3, P4, S0, P5, S1, ..., P9, S5
pins = trim.trim_bits(words)  # trim[0] first
```

Here `test_conversion(test_a, test_b, test_search)` stands for the tester's own routine that applies the masks, runs one test conversion and returns code. The words are two's complement in sixteenths of an LSB, in component index order 4 to 16. `trim.words` and `trim.trim_bits` raise `TrimError` with the component's name for a missing or non-finite estimate and for a word outside -512 to 511. The logic reads the words only while it fills its assembly table, which starts at the second rising edge after the one that first samples trim_load high and takes 215 edges (one for each site of an entry, at least one an entry, and one after each row of eight). The pins must therefore be set before trim_load rises and stay steady until the table is complete. Until the first load the table holds the assemblies of zero words, in which every site takes both of its components.

The search resolves 0 to 15.5 LSB about the pedestal. With the pedestal centred on the measured offset, the offset left over is at most 4 LSB, so a 2 LSB difference and one search step fit for comparator offsets up to about ±12 LSB at the input, 7 sigma of the 64-sample record. Production makes 64 repeats of each polarity, about 1 ms of test conversions at 16 MHz. Words found at typical with nominal devices are kept in trim/typical.txt (`make trim`, which runs one repeat of each polarity, because ngspice devices make no noise in a transient).

## Characteristics

Each figure names where it comes from. "Extraction" is a transistor-level run on the extracted netlists of the drawn blocks (the array, the preamplifier, the latch, top_switch and vcm_divider), with the sampling switches and the drivers still schematics. "Model" is the behavioural model of doc/model.md, with its block decks simulated in the same way. "Schematic" is a run of the schematic cells alone.

| Parameter | Min | Typ | Max | Unit | From | Run |
|---|---|---|---|---|---|---|
| Resolution | | 10 | | bit | design | |
| Conversion rate | | 1 | | MS/s | design | 16 cycles of 16 MHz |
| Code error, 8 DC inputs over ±95 % of full scale | 0 | 0 | 0 | LSB | extraction, nominal devices | C |
| DNL, p95 of 200 instances, after trim | 0.193 | 0.204 | 0.249 | LSB | model | M |
| DNL, p95 of 200 instances, before trim | 0.250 | 0.264 | 0.315 | LSB | model | M |
| INL, p95 of 200 instances, after trim | 0.155 | 0.162 | 0.200 | LSB | model | M |
| SNDR at -0.2 dBFS, 489 kHz, p5 of 200 instances, after trim | 60.40 | 60.88 | 61.05 | dB | model | M |
| Array DNL, extracted array alone, nominal devices | 0.053 | 0.077 | 0.103 | LSB | extraction | A |
| Comparator noise at the input (estimate) | 0.169 | 0.216 | 0.272 | mV rms | extraction, .noise | M |
| kT/C noise at the input | 0.149 | 0.187 | 0.233 | mV rms | extraction, node capacitances | M |
| Comparator offset at the top plates, 64 samples at tt | -6.07 | σ 3.45 | +9.58 | mV | extraction | O |
| Power of the analog blocks from vdd | 0.079 | 0.144 | 0.267 | mW | extraction, nominal devices | C |
| Power of the logic, tt_025C_1v80, simulated activity of 64 conversions | | 0.133 | | mW | flow, routed netlist, OpenSTA | F |
| Power of the converter at tt, analog blocks and logic | | 0.277 | | mW | extraction and flow | C, F |
| Cell area of the logic, routed at 45 % utilization | | 38,572 | | µm² | flow | F |
| Reference current, mean over eight conversions | 6.17 | 6.55 | 7.06 | µA | extraction, nominal devices | C |
| Input capacitance while tracking, each input, 0 to 1.2 V | 4.30 | 4.63 | 4.92 | pF | extracted array, nominal devices | I |
| Sampled capacitance (MIM of P3 to U and its couplings), each input | 1.142 | 1.363 | 1.619 | pF | extraction | M |
| Charge back into the source when the plates leave the input, each input | 0.37 | 0.65 | 1.25 | pC | extracted array, nominal devices | I |
| vdd current in sleep | 0.0109 | 0.0218 | 9.39 | µA | extraction with the planted copy of the array, nominal devices | S |
| Rising edges from sleep falling to the first valid code | | 67 | | cycles | design, the same at every corner | S |
| Area of the drawn array, both sides | | 16,245 | | µm² | layout | L |
| Area of the preamplifier | | 3,517 | | µm² | layout | L |
| Area of the latch | | 202 | | µm² | layout | L |
| Area of top_switch | | 105 | | µm² | layout | L |
| Area of vcm_divider | | 3,009 | | µm² | layout | L |

The runs are:

- M: `signoff sim signoff/skybisar.toml model --corner tt --samples 2 --at temp=27 -j 2 --out build/datasheet/typical`, and the same with `--corner tt,ss_cold,ff_hot` and no `--samples` or `--at` into build/datasheet/corners, which runs the locked rows' own set (each corner at -40 and 125 C, mismatch samples 1 and 2). Typ is tt at 27 C on sample 1. Min and Max are over all 14 runs.
- C: `signoff sim signoff/skybisar.toml conversion --corner tt,ss_cold,ff_hot -j 2`, the third step of `make datasheet`, on the extraction with nominal devices, the typical trim words and a 2 ns maximum step. For power, Min is ss_cold and Max is ff_hot.
- A: `signoff sim signoff/cdac_array.toml array --corner tt,ss_cold,ff_hot` (doc/corners.md).
- O: `make offset` (Corners and crossings, "Drawn comparator"). Typ is the standard deviation, and the mean is +0.80 mV. On the schematic the same record gave a mean of -1.03 mV and a sigma of 3.47 mV.
- F: the bench `flow` of `signoff run signoff/skybisar.toml` (`bash flow/run_flow.sh RUN_FOLDER`), in the clean-clone CI run of the README on commit bc350de. The activity comes from a gate-level simulation of the routed netlist, without glitches. The logic runs in Icarus during the transistor runs, so the analog power above leaves it out, and the converter's power is the sum of the two rows.
- L: `BLOCK.area_um2` of `signoff run signoff/BLOCK.toml` for each drawn block (cdac_array 16244.7, preamp 3517, strongarm_latch 202.1, top_switch 105.1 and vcm_divider 3008.5 µm²).
- I: `signoff sim signoff/skybisar.toml input_load --corner tt,ss_cold,ff_hot -j 2` (Corners and crossings, "Input load"), run with the extracted array before the comparator, top_switch and vcm_divider were drawn. Typ is tt at 0.6 V, Min and Max are over the three corners and 0 to 1.2 V. The charge is what each input's 100 Ω source takes back in the 40 ns after track falls, when the sampling switches open and the plates take the first trial.
- S: the bench `sleep` (`python3 -m skybisar.sleep_bench`) at tt, ss_cold and ff_hot in the clean-clone CI run of the README on commit bc350de (Corners and crossings, "Sleep bench"). The current is the mean over the last microsecond of sleep. Min is ss_cold and Max ff_hot, where leakage of the short devices that are off in sleep dominates.

Notes on the figures:

- The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The model runs also take ss_cold to 125 C and ff_hot to -40 C, as the locked rows do.
- The model's SNDR is computed after trim only. It applies the comparator noise, kT/C, the sampling switch's distortion and the comparator offset to a 4096-sample record.
- The model takes the LSB node load from the top level's estimates (0.5 fF of route and 0.3 fF of reset junction). The drawn top_switch adds more wiring to each LSB node, which makes the LSB section lighter than P3 on the extraction and adds a DNL step at every eighth code that the model leaves out, so the model's DNL and INL figures are optimistic.
- Comparator noise is the comparator_noise deck's estimate at the top plates, divided by the input-to-top ratio of the ktc_noise deck. On the extraction the deck gives 0.161 to 0.243 mV rms over the rows' runs, against 0.178 to 0.300 mV on the schematic (`signoff sim signoff/skybisar.toml comparator_noise --corner tt,ss_cold,ff_hot [--schematic]`). The drawn latch's wiring on its decide nodes slows the decision and narrows the window over which the preamplifier's noise is integrated.
- The analog power is the mean power drawn from vdd over the eight conversions. It leaves out the charge that the drivers take from vref and the logic, which runs in Icarus and draws nothing in the simulation.
- The input capacitance while tracking is the whole load of one input from an AC run at 1 MHz: the 14 sampling switches with their wells, the array's extraction, the drivers and the top switch in their track state. The sampling switches are most of it (3.3 to 3.7 pF of the 4.6 pF at tt). The sampled capacitance is the part that holds the signal: the MIM of P3 to U (1.183 pF at tt, 0.962 pF at ff_hot, 1.439 pF at ss_cold) plus 0.180 pF of their couplings to nets that vinp does not drive, read by tools/datasheet.py from the extracted netlist and the MIM corner parameters of the model runs. Neither includes the wiring to the macro edge.
- The opening of the top switch, which fixes the sampled charge, moves at most 37 fC through each input. A source of high impedance must still take up to 1.25 pC in about 2 ns once a conversion, half a cycle after the sampling instant, and settle before the next sample.
- The reference current is the mean current of the bench's vref source over the eight conversions, the tap divider included. Max is ss_cold and Min is ff_hot. It includes the drivers' ramp devices and Miller capacitors, which charge from vref.

## Layout

Five blocks are drawn, each by a Magic Tcl script under layout/ (`make gds`), and each has its own sign-off configuration with DRC (Magic and KLayout, no error), LVS, its LEF and rows on its extraction. The sampling switches, the drivers and the macro's assembly are not drawn yet.

| Block | Size (µm) | Area (µm²) | Matching | Rows on the extraction |
|---|---|---|---|---|
| cdac_array | 265.48 × 61.19 | 16,245 | common-centroid MSB columns, dummy ring, both arrays mirrored | array_dnl 0.053 to 0.103 LSB |
| preamp | 49.50 × 71.05 | 3,517 | pair, diode and cross-coupled loads in A B B A rows with end dummies, coupling MIMs mirrored, gate routes alike | gain 4.75 to 5.66 V/V |
| strongarm_latch | 9.90 × 20.31 | 202 | mirrored core, pairs interdigitated, clock down the axis | 0.1 mV decided in 1.2 to 6.9 ns, trip point 0.05 to 0.08 mV |
| top_switch | 7.20 × 14.60 | 105 | top-plate switches mirrored on one gate | differential injection -0.047 to -0.068 mV |
| vcm_divider | 56.36 × 53.38 | 3,009 | divider units in a common-centroid row with end dummies | vcm and vlsb within 1 µV of vref/2 and vref/4, vbias 0.49 to 1.03 V, 1.26 to 1.44 µA from vref |

The figures are from `signoff run signoff/BLOCK.toml` at tt, ss_cold and ff_hot (the preamplifier's gain also at -40 and 125 C at each corner).

## Plots

The plots are drawn by `make datasheet` (tools/datasheet.py) from the runs named under each.

![DNL and INL](datasheet_linearity.png)

DNL and INL after trim of the typical instance (the median worst DNL) and of the p95 instance, tt at 27 C, sample 1 (model, run M).

![Worst DNL and SNDR over 200 instances](datasheet_distribution.png)

Worst DNL of each of the 200 instances before and after trim at tt, 27 C, and SNDR after trim there and at the corner with the lowest p5 SNDR (model, run M). Natural mismatch is small (0.21 to 0.23 % per unit), so trim gains little. With 64 repeats the worst DNL grows after trim in 20 to 44 of 200 instances of a run (worse_after_trim, run M), and in 18 to 28 with exact words, which is the selection rule's own floor (doc/model.md).

![SNDR spectrum](datasheet_spectrum.png)

Spectrum of the p5 instance at ss_cold, -40 C, sample 2, the lowest SNDR of the runs (model, run M). The run's noise split at the input is 0.678 mV rms of quantization, 0.180 of comparator noise, 0.149 of kT/C, 0.116 of residual mismatch and 0.306 of switch distortion. The sampling switch's distortion is largest at ss_cold and -40 C, and its harmonics stand about 20 dB above the floor there.

![Transistor-level conversions](datasheet_conversion.png)

The eight DC conversions of the conversion bench at the three corners, code minus ideal, against the ±2 LSB limit (extraction, run C). Every code is exact.

![Planted array](datasheet_planted.png)

Conversions on transistors of the planted array (tests/cases/cdac_array_planted.spice, six errors of 0.25 to 1.75 LSB on both arrays), with the words that its own trim found and with zero words. The inputs sit 0.3 LSB either side of the four transitions that the words move most. From the netlist weights the selection rule predicts a worst DNL of 2.88 LSB with zero words and 1.25 LSB with the words at tt (2.75 and 1.19 LSB at ss_cold). The model's codes match all 32 transistor codes at tt and 30 of 32 at ss_cold, where two codes with the words, 0.3 LSB below a transition, read one code higher (not traced). The rule's own prediction in skybisar/planted.py misses four at tt with the words, each by one code. The run is `signoff sim benches/planted.toml planted_conversion --corner tt,ss_cold --samples 0`, the second step of `make planted`, on the extraction of the drawn comparator, top_switch and vcm_divider, with the planted copy in place of cdac_array, the sampling switches and drivers as schematics, and nominal devices.

![Drawn array](cdac_array_layout.png)

The drawn array, both sides with their dummy rings (`make layout-plot`).

![Drawn preamplifier](preamp_layout.png)

The preamplifier: the coupling MIMs at the bottom, then the input pair, the diode and cross-coupled load rows, the tail row, the sleep and reset devices and the reference resistor (`make layout-plot`).

![Drawn latch](strongarm_latch_layout.png)

The latch: tail, input pair, NMOS and PMOS cross pairs and precharge in the mirrored core, the clock buffer, decision buffers and set-reset latch above it (`make layout-plot`).

![Drawn top_switch](top_switch_layout.png)

top_switch: the two top-plate switches as mirror images south of the reset buffer, on one poly bar contacted on the axis, with the input inverter and the PMOS LSB switch east of the buffer and the NMOS LSB switch west of it (`make layout-plot`).

![Drawn vcm_divider](vcm_divider_layout.png)

vcm_divider: one row of resistor segments, the four divider units in the order upper1 upper2 middle lower lower middle upper2 upper1 five times between end dummies, then the bias resistors, joined on metal2 tracks north and south of the row. The decoupling MIMs lie over the row on a metal3 plate at vss (`make layout-plot`).
