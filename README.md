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
| Bias taps | `vcm_divider` | vcm and vlsb from vref, vbias from a replica of the preamplifier pair |
| Preamplifier | `preamp` | AC coupled through C_c, PMOS pair, diode loads with cross-coupled NMOS |
| Latch | `strongarm_latch` | NMOS-input StrongARM with a set-reset latch |
| Logic | `rtl/sar_logic.sv` | sequence, assembly selection, test mode |
| Top level | `cells/sar_adc.spice` | all of the above with the logic in d_cosim and estimated wire loads |

## Results

Every figure below is from the transistor-level schematic (first-cut sizes, estimated wire loads, no layout yet) or is an estimate where it says so. The runs were `signoff sim signoff/skybisar.toml conversion --corner tt,ss_cold,ff_hot -j 3`, `signoff sim signoff/skybisar.toml trim -j 4` (two mismatch samples at tt and at ss_cold), `signoff sim signoff/skybisar.toml comparator_noise -j 6` and `signoff sim signoff/skybisar.toml logic`, on the revision that carries this README. CI's `signoff run` recomputes all of them on every landing.

| Row | Limit | Figure | From | Run |
|---|---|---|---|---|
| conversion_typical | ±2 LSB | 0 LSB on all 8 inputs | schematic, tt | conversion |
| conversion_corners | ±2 LSB | 0 LSB at tt, ss_cold and ff_hot | schematic | conversion |
| power | 0.7 mW | 0.137 mW at tt (0.074 at ss_cold, 0.259 at ff_hot) | schematic | conversion |
| trim_difference | 0.75 LSB | 0.298 LSB, worst of 4 samples | schematic, tt and ss_cold | trim |
| trim_integration | 0.75 LSB per difference | 0.013 LSB, worst of 4 samples | schematic, tt and ss_cold | trim |
| comparator_noise | 0.6 mV rms | 0.300 mV rms at ff_hot, 125 C (estimate from .noise) | schematic | comparator_noise |
| comparator_noise_stretch | 0.45 mV rms | 0.300 mV rms (estimate) | schematic | comparator_noise |
| logic_bench | 0 | 0 mismatches over 10,300 conversions and 26 test conversions | RTL in Icarus | logic |
| logic_reset | 0 | 0 unknown output bits | RTL in Icarus | logic |
| model_dnl, model_sndr and stretch rows | see limits | not built | model | pending |
| model_agreement | 1 LSB | not built | model | pending |
| flow_routing and four slack rows | 0 | not built | OpenROAD | pending |

The project adds rows of its own from the design review: preamplifier gain of at least 4 (4.62 at ff_hot, 125 C), the preamplifier gates, top plates and P LSB node above -0.1 V (lowest -0.069 V, a gate at ss_cold), the N LSB node below 1.72 V (highest 1.268 V) and a code offset under 1 LSB (0 LSB at every corner).

Other measured figures, each from the named run:
- CPU time of the whole circuit: 17.3 s per simulated microsecond at tt and 16.7 at ss_cold (`cpu_s_per_us` of the conversion bench, one ngspice thread, 0.5 ns maximum step). A conversion run of 11.3 us takes about 3.3 minutes and a trim run of 18.1 us about 7 minutes, so both benches keep `minutes = 30`.
- Whole CI: `.ci/run` in a fresh clone with an empty HOME took 13.2 minutes on 8 cores (49 CPU minutes) and ended SIGNOFF OPEN, the two planted faults included.
- Sampling switch: worst R·C 0.334 ns at 0.875 V input at ss_cold (`signoff sim signoff/skybisar.toml sample_switch_rc --corner ss_cold`).
- Bottom-plate driver: 32 units settle to 1e-4 of a step in 17.3 ns at ss_cold, break-before-make gap at least 0.08 ns (`signoff sim signoff/skybisar.toml driver_settling --corner tt,ss_cold,ff_hot`).
- Preamplifier tail Vsd 0.187 V and gain 5.45 at ss_cold; 0.297 V and 4.94 at ss, 1.62 V, 125 C (comparator_noise at the ss_cold corner, 125 C).
- LSB nodes at ±95 % input: P node 0.186 to 1.216 V at ss_cold and 0.206 to 1.255 V at ff_hot; N node 0.228 to 1.268 V (conversion).

## Planted faults

`signoff run` applies each patch under `tests/faults/` to a copy of the project and expects the named row to fail there.

| Fault | Slip | Row that must fail |
|---|---|---|
| `logic_u_on_vss` | U left at vss on the N array after sampling, which shifts every code by 4 LSB | logic_bench |
| `comparator_polarity` | preamplifier fed from the top plates in array order, which inverts every decision | conversion_typical |

A circuit fault that moves a model figure and a layout fault wait for the model and the drawn array, and are listed in `signoff/pending`.

## Use

`make` converts the eight DC inputs of the conversion bench at typical and prints each code beside its ideal value. `make test` is what CI runs: the unit tests of the measurement code, the logic's Icarus benches, then `signoff run` on each configuration in `signoff/`. `make trim` runs the production trim at typical with nominal devices and writes `trim/typical.txt`, which the conversion bench reads.

The benches hold rst_n low for 3 us after power-up. The vcm tap sees the top plates through 200 kOhm and recovers from their power-up charge with a time constant of about 0.9 us, so a system must hold reset as long before the first conversion.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (d_cosim with Icarus), Icarus Verilog 13 and the SKY130 kit under `PDK_ROOT`. `signoff run` ends with its verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is listed in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE; `cdac_array.spice` comes from `tools/cdac_array_netlist.py` |
| `rtl/` | the logic and its d_cosim wrapper |
| `benches/` | plain ngspice decks |
| `skybisar/` | the Python of the command benches: conversion, trim procedure, measurement |
| `model/` | the Python reference of the assembly selection |
| `tests/` | unit tests of the measurement code (`tests/*.py`) and the logic's Icarus benches (`tests/logic/`) |
| `trim/` | trim words generated by `make trim` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review table and design failures |
