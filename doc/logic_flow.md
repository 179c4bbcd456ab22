# SAR logic

The SAR logic (rtl/sar_logic.sv) runs the conversion sequence and picks, for every trial code, the assembly whose trim words add up closest to zero, by the rule of the architecture's "Assembly selection". That assembly depends only on code[9:3] and the words, and the words change only at trim_load. The logic therefore works out the assemblies of all 128 values of code[9:3] once after each load, keeps them in a table of latches, and during a conversion reads only the entries that its trials can reach. Nothing that reads the trim pins switches while conversions run.

## Ports

| Port | Dir | Width | Use |
|------|-----|-------|-----|
| clk | in | 1 | 16 MHz conversion clock |
| rst_n | in | 1 | asynchronous reset, released through two flops |
| comp | in | 1 | latch decision, registered by the decision flop alone |
| trim | in | 130 | 13 words, Q6.4, read only while the table is filled |
| trim_load | in | 1 | starts a fill, passes two flops |
| test_mode | in | 1 | test conversions t0 to t9 instead of normal ones |
| test_a, test_b, test_search | in | 18 each | test masks, read at the edge that begins t0 |
| sleep | in | 1 | asynchronous, passes two flops |
| code | out | 10 | last code, normal or test |
| valid | out | 1 | high for one cycle after a normal conversion that may be used |
| dp, dn | out | 18 each | P and N plate states, dn the complement of dp with T and U at vss |
| track, drive | out | 1 each | sampling switches closed, drivers on |
| sample_top | out | 1 | top plates at vcm; its fall is the sampling instant |
| comp_clk | out | 1 | fires the latch at the falling edge |
| power_down | out | 1 | bias off while the synchronised sleep is high |

In rtl/sar_logic_cosim.sv the inputs travel as one 190-bit vector {clk, rst_n, comp, trim, trim_load, test_mode, test_a, test_b, test_search, sleep} and the outputs as one 52-bit vector {code, valid, dp, dn, track, drive, sample_top, comp_clk, power_down}, in 32-bit slices.

## Reads during a conversion

Each cycle the logic registers the plates of both candidates of the next trial, the one that keeps the bit now in flight and the one that clears it, and the decision flop picks one through a 2:1 mux at the next rising edge. In the RTL the path to dp is therefore that flop and that mux alone. The routed netlist adds two repair buffers on it (see Results).

The candidates of the trials of bits 9 to 5 all have code[4:3] = 00. Without the bit in flight they are the trial code itself, which is 0000 for the first trial and otherwise a prefix, a one and zeros, so each candidate is one of 16 entries chosen by the same 4-bit index. From the trial of bit 4 on, code[9:6] is decided and both candidates lie in the row of 8 entries that it selects.

| Cycle | Prepares the trial of | Read |
|-------|-----------------------|------|
| 4 | bit 9 | early index 0000 |
| 5 to 8 | bits 8 to 5 | early index from the decided bits and the next trial bit |
| 9 to 14 | bits 4 to 0 and the final plates | row of the decided code[9:6], column code[5:3] of each candidate |

The early and row selects change only when a decision lands or the trial moves on, and both are AND-OR trees on a decoded index. The column selects are plain muxes on code[5:3].

## Assembly table

| Part | Contents |
|------|----------|
| Entries | 128, each the choice at up to three sites (both, primary, secondary) as one base-3 number, stage 0 lowest, in 5 bits |
| Storage | 640 latches in 16 rows of 8 entries, no reset |
| Write | finished entries shift into a staging row of 8 entries, and a row's latches take it through that row's clock gate in the cycle after its eighth entry |
| Reset | rst_n clears table_filled, and until a fill ends every read returns 0, the assembly of zero words |
| Early read | one 16-entry select for each candidate, shared 4-bit index |
| Row read | one 16-row select, then an 8-entry column select for each candidate |

The storage and both reads take the entry width as a parameter of sar_assembly_table. Only the fill and the decode in front of the plate build know the 5-bit encoding.

## Fill

The fill runs one site datapath at one site a cycle. The first cycle of an entry starts from the sum of its fixed levels, which an adder tree forms from the level sums (both words of a level, P3 alone at level 0), and decides the highest site. Each further cycle decides the next site down from the running sum. An entry with no site takes one cycle, and the fill stalls for one cycle after every eighth entry while the staging row is written. The 128 entries have 200 sites or empty entries between them, so the fill writes its last entry 215 edges after the one that begins it. The fill begins at the second rising edge after the first one that samples trim_load high, so the trim pins must stay steady for 217 edges after that first sampling edge.

The sequencer rests in track from the edge that begins the fill until the last entry is written, with the same parked state as sleep, and cycle 0 begins at the next edge, 218 edges after the first one that samples trim_load. A conversion under way when trim_load is seen is dropped. Conversions during a fill could never be flagged valid, so none are made, which also spares the benches on transistors the simulation of the conversions that a running sequencer would make. valid also stays low for any conversion that began before a fill ended.

## Sleep

| Event | Logic |
|-------|-------|
| sleep rises | two flops later power_down rises, the sequencer parks in track (track 1, drive 0, sample_top 1, comp_clk 0, plates of code 0) and valid is low; a conversion under way is dropped |
| asleep | code holds, the table holds, a fill stops |
| sleep falls | two flops later power_down falls, the logic tracks for WAKE_CYCLES cycles, then begins cycle 0, or t0 in test mode |
| fill cut by sleep | begins again from entry 0 at the edge where power_down falls, and the sequencer rests until it ends |

WAKE_CYCLES is a parameter of sar_logic, 48 cycles (3 us), which leaves vbias within 1.1 mV of its settled level at every corner (Corners and crossings, "Wake count"). The first conversion after a wake is flagged valid when it completes, 67 edges after sleep falls.

## Logic bench

`make logic` runs tests/logic/run_logic.sh, which writes the vectors from model/selection.py and runs both Icarus benches.

| Check | Result |
|-------|--------|
| assemblies, codes, valid and every control output against the model and the sequence | 0 mismatches over 10,300 conversions and 28 test conversions, 344,822 checks (fewer than with the 1,280-edge fill, whose longer waits were checked cycle by cycle) |
| sleep mid-conversion at six points, a one-cycle pulse, a second sleep while waking, in test mode and during a fill | 13 sleeps, two of them in test mode and one during a fill; the first valid code after a wake checked 12 times, exact every time |
| unknown output bits after three resets, one with sleep held high through it | 0 |

## Flow

flow/run_flow.sh runs the stock OpenROAD-flow-scripts under $FLOW_HOME on sky130hd up to detailed routing, with every file written under the run folder given as its argument, then extracts the routed netlist, simulates its activity and times it at three corners.

```
bash flow/run_flow.sh /tmp/flow_run
```

| File | Contents |
|------|----------|
| flow/config.mk | design, slang front end, ABC area script, CORNERS = slow fast, floorplan, padding, pin edges, routing and clock tree options, NUM_CORES = 2 |
| flow/fastroute.tcl | global routing layer adjustments |
| flow/sar_logic.sdc | clock, derates, port constraints and exceptions |
| flow/post_cts.tcl | reads the SDC again with the tree built and repairs setup and hold |
| flow/extract.tcl | OpenRCX parasitics, the routed netlist, and the cell, flop, latch and area counts |
| flow/activity_dump.sv | VCD dump of the routed netlist from the first checked conversion on |
| flow/corner.tcl | worst setup and hold slack and the dp arrival with one Liberty corner loaded, or the typical power with the simulated activity |

The script prints each figure once and stops with a message if any step fails or any figure is missing. cells and area_um2 leave out taps, fillers, decaps and antenna diodes.

| Figure | Source |
|--------|--------|
| route_violations | detailedroute__route__drc_errors in 5_2_route.json |
| setup_slack_slow_ns, hold_slack_slow_ns, dp_arrival_slow_ns | OpenSTA, ss_n40C_1v60 alone, routed netlist and SPEF |
| setup_slack_fast_ns, hold_slack_fast_ns | OpenSTA, ff_n40C_1v95 alone, routed netlist and SPEF |
| logic_power_mw | OpenSTA, tt_025C_1v80, routed netlist and SPEF, activity of 64 simulated conversions |
| cells, flops, latches, area_um2 | the routed database |

### Constraints

| Port | Constraint | Reason |
|------|------------|--------|
| dp, dn, track, drive | output delay 22.5 ns before the falling edge, 0 ns minimum | the plates change at the rising edge, the latch fires at the falling edge 31.25 ns later and the drivers need 22.5 ns, which leaves 8.75 ns |
| comp_clk, sample_top | path delay of 5 ns from the clock edge | each edge comes from one flop on either clock edge; comp's input delay counts from the falling edge and so includes comp_clk |
| code, valid, power_down | output delay 22.5 ns before the next rising edge, 0 ns minimum | sampled by logic outside at the next rising edge |
| comp | input delay 1 to 10 ns after the falling edge | the latch fires at the falling edge and its SR stage settles within 10 ns at the slow corner |
| test_mode | input delay 0 to 5 ns | driven from the rising edge outside the block |
| test_a, test_b, test_search | input delay up to 31.25 ns, hold checked against the edge before | read only at the edge that begins t0, steady from half a cycle before it to the end of the conversion |
| rst_n, sleep, trim_load | false path | asynchronous, each passes two flops |
| trim | false path | read only by the fill, steady from before trim_load until the fill ends |

No exception covers the table's latches. The staging row holds still for a whole cycle before a row's latches open, but the tool sees a possible launch and opening at every edge, so the latches borrow time (see Results).

### Flow settings

- CORE_UTILIZATION = 45 with PLACE_DENSITY = 0.65 and one site of padding beside every cell in global and detailed placement. Without the padding the first detailed-route pass left about 3,000 violations, most of them met1 shorts at the latch array.
- Global routing gives met1 an adjustment of 0.6 and met2 to met5 0.1. With 0.2 on met2 to met5 global routing stopped on congestion, and with 0.4 on met1 detailed routing began with about 4,300 violations.
- ABC_AREA = 1, and SYNTH_OPERATIONS_ARGS = -booth, which replaces the stock Kogge-Stone adder map so the fill's adders stay ripple-carry. The design has no multiplier for -booth to act on.
- DONT_BUFFER_PORTS = 1. The port buffers were 232 cells and about 2,300 um2, most of them on the trim pins.
- Pins on the top and bottom edges only (PLACE_PINS_ARGS), as before, because met3 pins beside the grid's via stacks on the right edge broke met3 spacing.
- SKIP_INCREMENTAL_REPAIR = 1 and SKIP_ANTENNA_REPAIR_POST_DRT = 1.
- HOLD_SLACK_MARGIN = 0.05, down from 0.3. Every register that runs each cycle now takes its clock through an always-on clock gate (run_gate in the RTL), so its latency matches the gated domains. That cut the hold buffers from about 200 to 29, and the fast-corner hold slack after routing is +0.049 ns.
- CTS_BUF_LIST keeps the clock tree to clkbuf_2 and clkbuf_4, and CTS_ARGS adds -no_insertion_delay and -dont_use_dummy_load to the stock arguments. The first leaves out the delay buffers that would balance one clock domain against another, and the second the 58 load cells, 4.6 uW, that CTS hung on the free-running tree. With the always-on gate the domains start alike, and a run without -no_insertion_delay put 51 delay buffers into the tree and still needed 154 hold buffers.

### Results

We ran the bench on the committed RTL and settings with `/usr/bin/time -v bash flow/run_flow.sh /tmp/flow_fill/runD`. It printed the figures below in 35.5 CPU min (2,072 s user and 60 s system) and 19.2 min of wall time, with NUM_CORES = 2, on a machine shared with two other flows. The same RTL with the wider fixed-level tree (runC) took 25.4 CPU min and 14.7 min, so the time moves by about a third between runs, most of it in detailed routing (18.9 against 28.8 CPU min).

| Figure | Value |
|--------|-------|
| route_violations | 0 |
| setup_slack_slow_ns | 0.000 |
| hold_slack_slow_ns | 0.703 |
| setup_slack_fast_ns | 0.000 |
| hold_slack_fast_ns | 0.049 |
| dp_arrival_slow_ns | 4.791 |
| logic_power_mw | 0.1332 |
| cells | 5,118 |
| flops | 194 |
| latches | 640 |
| area_um2 | 38,572.0 |

The routed netlist matched the model on all 64 simulated conversions, and every pin took its activity from the simulation.

Both setup figures are zero because OpenSTA gives a latch that borrows time a slack of exactly zero. The staging row is launched at the same rising edge that opens a row's latches as far as the tool can tell, although the fill never does both at one edge, so every table latch borrows. The other endpoints were read by hand on the routed netlist of an earlier run (run6 of the table with a 10-step fill): the worst was sample_top, at +0.982 ns against its 5 ns path delay at ss_n40C_1v60 and +3.730 ns at ff_n40C_1v95. We did not repeat that reading on runD.

The latest dp bit, dp[6], arrives at 4.79 ns at ss_n40C_1v60: 1.82 ns of clock network to the decision flop, 0.84 ns in the flop, then the mux as an inverter, or2_2, o21ai_1 and inverter, with two buf_4 repair buffers. It meets its 8.5 ns (8.75 ns less the 0.25 ns uncertainty) with 3.71 ns to spare. The hold delay cell that sat on this path in the run before the always-on gate is gone.

At tt the power splits into 0.042 mW in the flops and latches, 0.028 mW in the clock network and 0.063 mW in the rest of the logic. The always-on gate adds a little clock power, but the 170 hold buffers it saves switched with their data.

The design area grows from 36,407 um2 after synthesis to 38,572 um2 routed, with the clock tree, 29 hold buffers and the repair buffers of placement.

## Power and size

Power is from the flow's OpenSTA at tt with simulated activity. Cells, flops and area are those of the routed database and include the clock tree and the hold buffers. The activity comes from a gate-level simulation of the routed netlist with zero-delay gates and unit-delay flops, so glitches are not counted. Fill is the number of edges from the start of a table fill to its last entry.

| Design | Fill | Cells | Flops | Latches | Area (um2) | Power (mW) | Sequential | Combinational | Clock |
|--------|------|-------|-------|---------|------------|------------|------------|---------------|-------|
| Table of 768 flops with a mux-tree read, commit 81aca3a | 131 | 8,333 | 922 | 0 | 83,627 | 0.258 | 0.042 | 0.188 | 0.028 |
| Latched table, 5-bit entries, ports unbuffered, hold margin 0.3 (run5) | 1,280 | 5,126 | 194 | 640 | 38,802 | 0.161 | 0.047 | 0.079 | 0.035 |
| The same with the sleep and fill controls gated, the row write a cycle after its last entry, no CTS dummy loads, hold margin 0.2 (run6) | 1,280 | 4,986 | 195 | 640 | 37,352 | 0.136 | 0.041 | 0.073 | 0.023 |
| One entry a cycle, fixed-level tree and three site datapaths (run1) | 143 | 6,691 | 173 | 640 | 53,559 | 0.125 | 0.041 | 0.061 | 0.023 |
| One site a cycle through one datapath, fixed-level tree (run2) | 215 | 5,541 | 194 | 640 | 41,409 | 0.138 | 0.041 | 0.074 | 0.024 |
| The same with the always-on gate of the running registers and the sequencer at rest through a fill, hold margin 0.05 (runC) | 215 | 5,329 | 194 | 640 | 39,348 | 0.131 | 0.042 | 0.061 | 0.028 |
| The same with a fixed-level tree no wider than its sums (current, runD) | 215 | 5,118 | 194 | 640 | 38,572 | 0.133 | 0.042 | 0.063 | 0.028 |

Sequential power includes the latches. The run5 figures come from its own database and SPEF. Its gate-level run stopped on a testbench that set WAKE_CYCLES, a parameter the routed netlist no longer has, so we ran the activity simulation and the three OpenSTA corners of flow/run_flow.sh by hand on its outputs after the testbench was fixed.

The 1,280-edge fill of run6 met the area row, but with valid low until a fill ends every transistor bench that loads words would have had to simulate 80 us of conversions before its first counted one, at 10 to 17 s of CPU per simulated us. The fill now takes 215 edges with one site datapath and an adder tree for the fixed levels, and the sequencer rests through it. Run1 did the whole entry in one cycle and missed both rows: its path through the tree and three datapaths was 15.7 ns too long at ss_n40C_1v60, and its area was 53,559 um2.

## Attempts that failed

| Attempt | Result | Cause |
|---------|--------|-------|
| Commit 980ac11 RTL, 40% utilisation, stock settings | stopped after 56 CPU min of detailed routing with about 10,000 violations | met1 shorts from a met1 adjustment of 0.2 and 0.9 m of wire |
| Same RTL, 25% utilisation, stock settings | stopped after 24 CPU min of detailed routing with 6,594 violations | the same |
| Same RTL, 25%, met1 adjustment 0.6, three detailed-route passes | 5,575 violations after the first pass and 830 after the fourth, 48 CPU min in all | the adjustment halved the first-pass violations, but the wire was still there: 1,121 nets over 200 um, most of them buf_4 repeaters on the constant buses |
| Narrow sums, 35% utilisation, PLACE_DENSITY 0.55 | global routing stopped with GRT-0232 (congestion too high) | the die was too small for the wire |
| Narrow sums, 25%, met1 0.6 | 0 violations, all slacks met, 0.237 mW, 38.5 CPU min (20.5 min wall) | power and time over target |
| Words to every stage, pins on all four edges | 18 violations that stayed through four passes, run stopped | met3 trim pins beside the grid's via stacks on the right edge |
| CTS with `-delay_buffer_derate 0` in CTS_ARGS | still 16 delay buffers on the clock root (20 in the last run before -no_insertion_delay), run stopped after CTS | the option does not stop the latency balancing between gated and ungated sinks; -no_insertion_delay does |
| Table with the one-hot read, 35% utilisation, PLACE_DENSITY 0.50 | global routing still looping through its extra iterations after about 25 of them, run stopped | congestion; global routing dropped the routing rules of table entries' clock nets to relieve it |
| Latched table, first cut: a clock gate for every entry, mux-tree reads, four fill cycles an entry | 44,047 um2 after synthesis, not placed | over the 40,000 um2 of the routed logic before any buffer or clock tree |
| Latched table with 6-bit entries, 45%, PLACE_DENSITY 0.60, met1 0.6 and met2 to met5 0.2 | global routing stopped with GRT-0116, 49 overflows on met2 and met3 | congestion at the latch array |
| The same with met1 0.4 and met2 to met5 0.1 | 4,285 violations after the first detailed-route pass (1,950 met1 shorts) and 2,305 after the second, run stopped | met1 too crowded for pin access |
| met1 0.6, met2 to met5 0.1, PLACE_DENSITY 0.50 | 2,930 and then 1,369 violations, run stopped | slow convergence |
| The same with one site of padding and PLACE_DENSITY 0.65 | 2,570 and then 1,023 violations, run stopped; 46,278 um2 with taps at global routing | over the area limit: 232 port buffers, 441 hold buffers |
| One entry a cycle: fixed-level tree and three site datapaths in one cycle (run1) | setup slack -15.718 ns at ss_n40C_1v60, 53,559 um2 | the chain of tree and three compare-selects is longer than a cycle, and repair upsized it |
| One site a cycle, hold margin 0.2 (run2) | 41,409 um2, every other row met | 205 hold buffers on paths from the free-running registers into the gated domains |
| The same with the always-on gate (run3) | 40,854 um2 | still 172 hold buffers at a margin of 0.2 |
| The same without -no_insertion_delay (runA) | 51 delay buffers in the tree and 154 hold buffers, about 41,000 um2 without taps at global routing, run stopped | the tree's balancing added more than it saved |

The first eight rows are runs of the earlier designs. The next five are the latched table's runs of flow/run_flow.sh on the state of that moment, and the synthesis figure comes from `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=RUN/orfs synth`. The last four are runs of the short fill. The gate-level step of run3 ran against a testbench that had changed during the run, so only its area is kept.

## Open items

- logic_power_mw is 0.133 against the row's 0.15 mW and far from the 0.05 mW aim. The clock network and the flops and latches take 0.070 mW. A clock tree with smaller leaf buffers and a sequencer with fewer registers clocked every cycle are the next steps.
- The flow takes 25 to 36 CPU min against a target of 15, most of it in detailed routing of the latch array.
- area_um2 is 38,572 against the 40,000 um2 of the row and the 20,000 um2 aim. The 640 latches alone take 9,610 um2 and their reads about 4,000 um2. The fill's datapath and its tree take about 3,000 um2 more than the 10-step fill, which buys a fill six times shorter. The least-mismatch mode's 13-bit entries would take about 25,000 um2 of latches.
- The fast-corner hold slack is +0.049 ns after routing with a repair margin of 0.05 ns.
- The pins were moved to the top and bottom edges for routing only, and the block's pin placement at the top level may want otherwise.
