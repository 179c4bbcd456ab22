# SAR logic power and flow

The SAR logic (rtl/sar_logic.sv) runs the conversion sequence and picks, for every trial code, the capacitor assembly whose trim words add up closest to zero. Most of its power went into clocking flops that rarely change, so we removed the registers that only held trim sums and gated the clock of the registers that hold through most of a conversion. Most of its wire went into carrying per-level constants to every compare-select stage, so the stages now receive the trim words of each level and build their option values locally. The ports and the cycle behaviour of every output are unchanged, and the logic bench still matches model/selection.py on every cycle.

## Changes

- The per-level sums of the trim words are combinational from the trim pins. They used to be 228 flops loaded three edges after trim_load rose.
- A single flag, set on that same third edge and cleared by reset, forces the words to zero until the first load, so the assemblies before the first load are those of the old registers.
- The lead one-hot and the trial bit are decoded from the cycle count and from the bits still to search, which removes 22 flops. test_active only changes with a restart, so the decode gives the same value as the old shift register in every cycle.
- Every sum has the width its words need: 11 bits for a level, 12 for an option, 13 for a pair of options, 14 for a running sum and 15 for a comparison. A running sum adds distinct words only, and so does each option that a comparison adds to it, so 13 words of at most 512 bound all of them.
- Each of the eight site muxes (one per lookahead copy, and the second and third site of each trial candidate) selects the two words of its site level, the level sum below it and six order flags, 37 bits a level. It then adds its three option values and three pair sums itself. Before, it selected three options and three pair sums precomputed for every level, 102 bits a level with the flags, and those buses went to all eight muxes.
- The third site shares one set of site words across its three speculative compares.
- Four clock gates (sky130_fd_sc_hd__dlclkp_1 in synthesis, a latch and an AND in simulation) cover the registers below. Each enable is high in every cycle in which the register could load a new value.

| Gate | Registers | Flops | Enable | Open cycles of a normal conversion |
|------|-----------|-------|--------|-----------------------------------|
| ahead_gate | ahead_running, ahead_primary, ahead_secondary | 64 | normal cycles 3 to 13 | 11 of 16 |
| assembly_gate | plates_keep, plates_clear, decided_bit, result | 56 | test mode, or cycle 4 and later | 12 of 16 |
| test_gate | remaining, test_b_held | 28 | test mode | 0 of 16 |
| code_gate | code_held, code_pending | 20 | test mode, or cycle 15 | 1 of 16 |

Note that trim must stay steady whenever conversions are in use. A new set of words takes effect as soon as the pins move, instead of three edges after trim_load rises, and a conversion made while they move is lost.

Building the options after the mux puts two more adders on the trial path. Before that change, every path into the plate and lookahead registers of the routed netlist had at least 26 ns of setup slack at the slow corner, so we spent some of it here.

## Synthesis figures

All columns come from a plain Yosys synthesis to sky130_fd_sc_hd and OpenSTA at tt_025C_1v80 with a 62.5 ns clock, no wire load and no clock tree. Only comp toggles, at 0.5 transitions per cycle, and the enables of the four gates have the duty of a normal conversion (11, 12, 0 and 1 of 16 cycles), as flow/corner.tcl sets them.

| Figure | Commit 73349b5 | Commit 980ac11 | Narrow sums | Words to every mux (current) |
|--------|--------|-------|-------|-------|
| Cells | 10,548 | 9,758 | 9,287 | 9,465 |
| Area (um2) | 78,014 | 71,940 | 72,384 | 70,226 |
| Flops | 425 | 186 | 186 | 186 |
| Clock gates | 0 | 4 | 4 | 4 |
| Power (mW) | 0.298 | 0.0995 | 0.0939 | 0.0947 |

The first column is commit 73349b5 (`git show 73349b5:rtl/sar_logic.sv`), and its power has no gate enables to set. The narrow-sums column is the current RTL with the trial-cycle stages still reading precomputed options at levels 1 to 4. Synthesis, with FILE set to the RTL:

```
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
yosys -m slang -p "read_liberty -lib $LIB; read_slang -D SYNTHESIS $FILE --top sar_logic; \
  synth -top sar_logic -flatten; dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; \
  stat -liberty $LIB; write_verilog -noattr /tmp/sar_logic_yosys.v"
```

Power, with `sta -no_init -exit power.tcl`:

```
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog /tmp/sar_logic_yosys.v
link_design sar_logic
create_clock -name clk -period 62.5 [get_ports clk]
set_power_activity -input -activity 0
set_power_activity -input_ports comp -activity 0.5
foreach {gate cycles} {ahead_gate 11 assembly_gate 12 code_gate 1 test_gate 0} {
  set enable [get_pins -of_objects [get_cells -hierarchical *$gate*] -filter "direction == input && name == GATE"]
  set_power_activity -pins $enable -activity [expr {$cycles > 0 ? 2.0 / 16 : 0.0}] -duty [expr {$cycles / 16.0}]
}
report_power
```

## Flow

flow/run_flow.sh runs the stock OpenROAD-flow-scripts under $FLOW_HOME on sky130hd up to detailed routing, with every file written under the run folder given as its argument. The folder may lie outside the repository or under its build/ folder, as signoff passes it, and never under /opt or the repository's other folders.

```
bash flow/run_flow.sh /tmp/flow_run
```

| File | Contents |
|------|----------|
| flow/config.mk | design, slang front end, CORNERS = slow fast (ss_n40C_1v60, ff_n40C_1v95), floorplan, pin edges, routing options, NUM_CORES = 2 |
| flow/fastroute.tcl | global routing layers, with met1 at an adjustment of 0.6 |
| flow/sar_logic.sdc | 62.5 ns clock, 5% early and late derates, port delays, the trim exception |
| flow/post_cts.tcl | reads the SDC again with the tree built and repairs setup and hold (SKIP_CTS_REPAIR_TIMING = 1) |
| flow/extract.tcl | OpenRCX parasitics, the routed netlist, and the cell, flop and area counts |
| flow/corner.tcl | worst setup and hold slack with one Liberty corner loaded, or the typical power |

The script prints the figures below, once each, and stops with a message if any step fails or any figure is missing. cells and area_um2 leave out taps, fillers, decaps and antenna diodes, and include the clock tree and the hold buffers.

| Figure | Source |
|--------|--------|
| route_violations | detailedroute__route__drc_errors in 5_2_route.json |
| setup_slack_slow_ns, hold_slack_slow_ns | OpenSTA, ss_n40C_1v60 alone, routed netlist and SPEF |
| setup_slack_fast_ns, hold_slack_fast_ns | OpenSTA, ff_n40C_1v95 alone, routed netlist and SPEF |
| logic_power_mw | OpenSTA, tt_025C_1v80, comp at 0.5 per cycle, gate enables at their conversion duty |
| cells, flops, area_um2 | the routed database |

### Constraints

| Port | Constraint | Reason |
|------|------------|--------|
| comp | input delay 1 to 10 ns after the falling edge | the latch fires on comp_clk at the falling edge and its SR stage settles within 10 ns at the slow corner |
| rst_n, trim_load, test_mode, test_a, test_b, test_search | input delay 0 to 5 ns | driven from the rising edge outside the block |
| trim | false path | the words only change around a trim_load pulse, with no conversion in use |
| every output | output delay 0 to 22.5 ns | the plate drivers and the array need 22.5 ns before the latch fires, which leaves 40 ns from the clock edge |

The path from the trimmed flag through the sums is timed as a normal single-cycle path. The worst setup paths are the half-cycle ones from the falling-edge flops to comp_clk and sample_top.

### Flow settings

- Global routing gives met1 an adjustment of 0.6 instead of the platform's 0.2. Pin access and the rails leave little of met1 for signals, and with 0.2 the router put as much wire on met1 as on met2 and left met1 shorts that detailed routing could not clear.
- Pins are placed on the top and bottom edges only (PLACE_PINS_ARGS). Trim pins on the right edge sat on met3 next to the grid's via stacks, and 18 met3 spacing violations stayed through the later passes.
- SKIP_INCREMENTAL_REPAIR = 1 and SKIP_ANTENNA_REPAIR_POST_DRT = 1 save a repair pass after global routing and a second detailed routing. The setup slack after CTS leaves room for the wire, and antenna repair is not one of this flow's figures.
- HOLD_SLACK_MARGIN = 0.3. The margin of 0.1 left -0.134 ns of fast-corner hold after CTS.
- CTS_BUF_LIST keeps the clock tree to clkbuf_2 and clkbuf_4. The default list chose 34 clkbuf_16 cells, and the clock network then took 0.101 mW of the 0.207 mW total.

### Results

We ran the bench on the current RTL and settings with `/usr/bin/time bash flow/run_flow.sh /tmp/flowfix/v5`. It printed the figures below in 36.8 CPU min and 19.9 min of wall time, with NUM_CORES = 2.

| Figure | Value |
|--------|-------|
| route_violations | 0 |
| setup_slack_slow_ns | 2.150 |
| hold_slack_slow_ns | 1.301 |
| setup_slack_fast_ns | 6.476 |
| hold_slack_fast_ns | 0.315 |
| logic_power_mw | 0.1924 |
| cells | 9,914 |
| flops | 186 |
| area_um2 | 88,632.5 |

Detailed routing went from 3,675 violations after the first pass to 0 after the ninth. Global routing used 64% of met1, 53% of met2 and 35% of met3, and the routed wire is 0.52 m. The stage logs give the CPU time by step:

| Step | CPU (min) |
|------|-----------|
| Synthesis | 0.5 |
| Floorplan and placement | 1.9 |
| CTS and repair | 0.5 |
| Global routing | 4.4 |
| Detailed routing | 29.1 |

At tt the power splits into 0.072 mW in the flops, 0.080 mW in the clock network and 0.041 mW in the rest of the logic. The clock network is 47 clkbuf_4 cells, 20 of them delay buffers that CTS puts on the root to balance the ungated flops against the gated ones, and the wire of a 546 um die. The repair after CTS added 318 hold buffers.

The same settings with the narrow-sums RTL (the trial stages still reading precomputed options) gave 0 violations, the same slacks within 0.05 ns, 0.237 mW and 9,915 cells in 38.5 CPU min. Carrying the words to every stage cut the combinational power from 0.082 to 0.041 mW and the routed wire from 0.53 to 0.52 m.

## Attempts that failed

| Attempt | Result | Cause |
|---------|--------|-------|
| Commit 980ac11 RTL, 40% utilisation, stock settings | stopped after 56 CPU min of detailed routing with about 10,000 violations | met1 shorts from a met1 adjustment of 0.2 and 0.9 m of wire |
| Same RTL, 25% utilisation, stock settings | stopped after 24 CPU min of detailed routing with 6,594 violations | the same |
| Same RTL, 25%, met1 adjustment 0.6, three detailed-route passes | 5,575 violations after the first pass and 830 after the fourth, 48 CPU min in all | the adjustment halved the first-pass violations, but the wire was still there: 1,121 nets over 200 um, most of them buf_4 repeaters on the constant buses |
| Narrow sums, 35% utilisation, PLACE_DENSITY 0.55 | global routing stopped with GRT-0232 (congestion too high) | the die was too small for the wire |
| Narrow sums, 25%, met1 0.6 | 0 violations, all slacks met, 0.237 mW, 38.5 CPU min (20.5 min wall) | power and time over target, see below |
| Words to every stage, pins on all four edges | 18 violations that stayed through four passes, run stopped | met3 trim pins beside the grid's via stacks on the right edge |
| CTS with `-delay_buffer_derate 0` in CTS_ARGS | still 16 delay buffers on the clock root (20 in the final run), run stopped after CTS | the option does not stop the latency balancing between gated and ungated sinks |

The 40% and 25% rows are the runs recorded before this change. The others were run with `make -C $FLOW_HOME DESIGN_CONFIG=CONFIG WORK_HOME=RUN/orfs route`, where CONFIG includes flow/config.mk and overrides the setting in question.

## Open items

- The flow takes 36.8 CPU min against a target of about 15. Detailed routing alone takes 29 CPU min, because the design still needs about half a metre of wire on a 546 um die and its first pass leaves over 3,000 violations. A further cut of the wire is needed, and the lookahead is where it lies: its four copies each have a 7-term fixed sum and a six-level site mux. Sharing one set of site words between the two trial candidates of the lookahead, which differ in their top site only when no site lies above the next trial level, would remove close to a quarter of the stage muxes.
- logic_power_mw is 0.192 against a target of 0.15. The flops take 0.072 mW at their clock pins alone and the clock network 0.080 mW, so the target needs a smaller clock tree (a smaller die, or no latency balancing between the gated and ungated flops) as much as less logic.
- The pins were moved to the top and bottom edges for routing only, and the block's pin placement at the top level may want otherwise.
