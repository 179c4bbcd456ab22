# Design failures

Each entry is a failure met while designing, with its cause and the fix that stands in the sources now.

## Bottom-plate driver

**Stacked output devices too slow.** At ss_cold a 32-unit plate had not settled to 1e-4 of its step within 50 ns. The vref PMOS has 1.2 V of gate drive against a 0.91 V threshold plus body effect, and two in series halved the current. We now use one output device per rail, gated by a NAND and a NOR, at 0.3 um of PMOS per unit, which settles in 16.7 ns.

**Negative break-before-make at ff_hot.** With 32 units and sel falling, the vss NMOS turned on 11 ps before the vref PMOS was off, because the wide PMOS gate rose slowly while the small NMOS gate rose fast. The NAND pull-ups now scale with the component and the weak series devices are 0.6 um long, so the smallest gap is +80 ps.

## Sampling switch

**Input pin pulled to -0.18 V at the start of tracking.** All 128 plates jump up to 1.2 V to the input at once and push about 1.4 pC through the 100 ohm source in under 1 ns. The switch inverters now turn the pass devices on over a few ns with long, weak devices, and the dip is -0.037 V.

**Input pin at -0.114 V after sampling at ff_hot.** The 0.3 ns turn-off edges on 576 um of pass gate coupled into the pin. The strong inverter devices were cut to a third, for edges of about 1 ns, and the pin now stays above +0.027 V.

## Preamplifier

**Plain diode loads gave too little gain or no headroom.** With the short pair's output conductance and the overdrive that a gain of 5 needs, the gain was 2.5, or the outputs sat at 1.4 to 1.7 V at the hot corners and starved the tail. Each load is now a diode NMOS with a cross-coupled NMOS at 0.78 of its width, and the pair length is 0.18 um. The outputs sit at 0.72 to 0.76 V at every corner.

**Preamplifier gates below -0.1 V at ss_cold.** A large step passes to the gate at about 0.97 of its size, not at the small-signal ratio of 0.81, because the conducting device's gate capacitance is bootstrapped. The gate reached -0.084 V. The replica tap that sets vbias was raised to 0.49 V at ss_cold, and the minimum is now -0.045 V.

**Tail mirror ratio of 7.5 instead of 10.** At 0.5 um length the tail's low Vsd shortened its current. The mirror is now 1 um long and gives about 9.

## Latch

**NAND set-reset latch held the previous decision.** With the StrongARM outputs at the top of the NAND stacks their load followed the stored state and held the old decision against 0.5 mV. Moving them to the bottom still failed at 0.46 mV at ff_hot, where the NAND PMOS coupled back. The outputs now pass through two inverters into a NOR latch.

## Benches

**Charge error on the floating preamplifier gates.** At reltol 1e-4, with trapezoidal or Gear integration, 10 to 40 uV appeared on the gates after full-scale trials. The comparator decision deck uses Gear at reltol 1e-6, which leaves about 1 uV.

**Latch noise window never reached at -40 C.** The balanced latch nodes never fall one PMOS threshold there, so no latch noise was integrated. The window now ends 20 mV above the nodes' lowest point.

## Logic in d_cosim

**ngspice hung at time 0 with the logic in d_cosim.** The ivlng shim keeps each Verilog port in one 32-bit word and loops forever on a wider one. The wrapper now carries the 189 inputs and 51 outputs in 32-bit slices, in the same node order.

**Test mode never started in the trim bench.** A pin tied to a constant high node never reached the logic, because d_cosim passes input changes only and Icarus starts every input at 0. The benches now drive every static high pin (test_mode, trim words) from a source that rises 1 ns after time 0.

**Double clock edges.** An adc_bridge with a gap between its thresholds passes X on a clock edge, and 0 to X to 1 counts as two rising edges. The bridges into the logic have both thresholds at half of vdd.

**Selection path too slow.** The plain fixed-level sum followed by three compare-select stages took 57.9 ns at ss_n40C_1v60 against the 40 ns allowed. The fixed sum and the first site are now worked out one cycle ahead for both pending decisions, and the third site is decided for all three outcomes of the second.

## Top level

**vcm sagged to 0.27 V at power-up.** At time 0 the top plates start near ground, and closing the top switches shares their charge with the 2 pF vcm decoupling. The 200 kOhm divider then recovers with a time constant of about 0.9 us, so the first conversions ran with the top plates' common mode near 0.35 V and swung them to -0.38 V at ss_cold. The benches now hold reset for 3 us after power-up, The same 3 us of reset after power-up is required of the system (see the README).

**Top plate and preamplifier gate below -0.1 V at ss_cold.** In a trial that moves plates both ways, the vss NMOS of each falling plate finished in 7 ns while the vref PMOS of each rising plate took 17 ns. For a moment the top plate saw only the falling plates: at -95 % input the N top plate dipped to -0.14 V and the preamplifier gate behind it to -0.19 V. The vss NMOS is now 0.015 um a unit, as slow as the PMOS at ss_cold (17.3 ns for 32 units, still inside the 25 ns settling budget), and the dip is gone.

## Drawn array

**First extraction gave 0.59 LSB of DNL at tt.** The schematic bridge assumed Cp = 1.3 fF and no coupling, but the extraction showed 1.15 fF from lsb_p to top_p, which acts as bridge, so 7 delta was +0.24 LSB. The bridge is now drawn at (8 Cu + Cp)/7 less that coupling (10.53 fF at tt).

**DNL rose to 0.69 LSB with the straps in symmetric order.** The P8 and S4 straps ran 1.5 um from the flanking capm and coupled to top_p by strap length, not by unit count. The strap clearance went to 2.5 um (0.43 LSB), the top-plate bus moved 4 um clear of the highest stubs (0.29 LSB) and the outer MSB columns' metal4 was widened outward by 0.2 um, because they face the LSB column or the ring instead of a top plate (0.11 LSB).

**LSB plan typo.** The first LSB column put P1 and P2 on the wrong units. LVS caught it as areas of 8 and 12 against 4 and 16.

**Layout script stopped before drawing.** A Tcl proc named `snap` hid Magic's own command of that name. It was renamed.

## Drawn comparator, reset switches and taps

**The replica in narrow fingers raised vbias.** Drawn as four 2 um fingers, the vbias replica gave 25 mV more than the schematic at tt, 19 mV at ss_cold and 36 mV at ff_hot, because 2 um fingers fall in another width bin of the PMOS model than the schematic's 8 um device. The replica is now one 8 um finger, and vbias is within 5 mV of the schematic.

**The drawn divider is 4 % more resistive than the schematic.** Each 21.4 um segment carries its own end resistance, so a drawn unit is 222.9 kOhm against 213.9 kOhm, and the current from vref falls from 1.40 to 1.35 uA at tt. Every divider resistor has ten segments, so the taps' ratios hold.

**The reset switches' differential injection is not zero.** The schematic already gives -0.044 mV at tt, because the NMOS LSB switch opens with the top switches while the PMOS one opens an inverter delay earlier, with top_n still held, and the difference reaches the top plates through the bridges. The drawing adds -0.013 mV where lsb_p's metal2 crosses reset_buf's metal1 (86 aF against 8 aF on the N side). The row holds it to 0.1 mV.

**The first drawn latch decided one way on 0.1 mV.** Its extraction tripped at +3.90 mV at tt, +2.89 mV at ss_cold and +5.11 mV at ff_hot at the latch input, against 0 mV for the schematic. The devices alone gave no offset, and a copy of the netlist with its couplings evened out tripped at zero. The clock ran down one side only, and the straps of the interdigitated pairs and the output cross-connections were not mirror images. The core is now drawn for one half and painted again mirrored about the axis, each pair interdigitated so that the mirror exchanges its nets, with the clock brought down the axis. The extraction trips at +0.10 mV at tt, +0.08 mV at ss_cold and +0.13 mV at ff_hot, and the row latch_offset holds it to 2 mV.

**Crossing vias painted in both halves of the mirrored latch.** The metal3 crossing vias were first placed inside the loop that draws each half, so each via's mirror landed on the partner net's crossing run and shorted decide_p to decide_n. LVS caught it, and the crossing ends are now drawn once, outside the loop.

**Narrow fingers raised the latch's mismatch.** The first mirrored latch drew its input pair in 1 um fingers and both cross pairs in 0.5 um fingers. The kit's mismatch model gives narrow fingers more spread than one device of the same width (Vgs sigma at 10 uA over 48 samples: 5.72 mV for one 4/0.15 NMOS, 9.04 mV for four 1 um fingers), and the comparator's 64-sample offset sigma at the top plates rose from 3.47 to 4.49 mV. The pairs are now two fingers a side, 2 um for the input pair and 1 um for the cross pairs, and the latch's own trip-point sigma over 64 samples is 10.97 mV against 9.83 mV for the schematic. The preamplifier's 5 um pair fingers spread as its single 80 um device does.

**Two decide_n contacts too close.** The NMOS and PMOS drain columns of decide_n stand 0.3 um apart, so their two metal contacts came 0.13 um apart against 0.19 um, which Magic and KLayout both flagged. The PMOS column now joins the NMOS one in local interconnect under one contact.

**The latch bench stalled at its second clock edge.** A transient stopped at 93.75 ns with "Timestep too small" on an input source's branch whenever a source had a breakpoint at 78.0 or 78.2 ns. The input sources now switch at 78.15 ns with the 125 ns period.

**Preamplifier hold coupling lopsided.** The first preamplifier put the hold switches at the ends of the pair's gate buses, unmirrored, and the extraction gave 1.98 fF from hold to gate_n against 0.74 fF to gate_p, several mV of offset at about 3.3 mV per fF. The switches now sit beside the coupling plates in mirrored strips, and both gates see 0.098 fF.

**LU.3 on the preamplifier tail row.** The 36 um row had taps only at its ends, so pdiff in the middle lay more than 15 um from a tap. A tap strip now runs under the gate bars, tied to vdd through the two dummies' gate contacts.

**Layout scripts stopped before drawing.** A proc named `units` in the first preamplifier script hid Magic's own command, as `snap` had in the array's, and was renamed.

## Benches

**driver_settling guessed the corner from vdd.** Its threshold table named the wrong corner at every crossing. It now measures both thresholds in the same run from a W/L 7/0.15 diode at 3 uA.

**Offset bench read no planted offset.** A shift applied before the gate reset was stored on C_c and cancelled. The shift is now applied with the trial step.

**Switch distortion of -35 dBc.** The first bench read the plates after the sampling switch had opened, so the switch's own charge injection (0.15 V on 32 units) showed as distortion. With bottom-plate sampling the charge is frozen when the top switch opens half a cycle earlier, so the bench now reads the plates there.

**kT/C from .noise over 100 GHz read 0.13 mV on the top plates.** The integral counted the fast noise of the bottom plates behind the sampling switches, which bottom-plate sampling never stores. The bench now takes kT/C of the top and gate nodes from their capacitances, measured in the circuit by their ratios.

**Shortened trim reset left vcm 48 mV low.** Charge from the preamplifier gates and the plates moved vcm as reset took hold. The settled start now sets the gates and every plate with .ic from an operating point of the taps.

**The rule's prediction missed four planted-array codes at tt.** With the trim words, four of sixteen transistor codes came out one code above the selection rule's prediction from the netlist weights. The prediction refers the input to the DAC by ideal sampling, without the top node's load outside the array or the charge that U leaves on the N array. The planted bench now prints the model's codes beside it, and those match all 64 transistor codes at tt and ss_cold.

**Node floors broken at sf, -40 C on the extracted array.** Every code stays exact, but the N top plate reaches -0.178 V and a preamplifier gate -0.180 V. In one trial the falling plates lead the rising ones by about 1 ns, because the drivers' vss NMOS was slowed to match the vref PMOS at ss_cold and at sf the NMOS is fast while the PMOS is slow. The drivers now turn the vss NMOS on through a PMOS ramp from vref and a Miller capacitor, so the falling edge is set by a PMOS like the rising one, and at every crossing the falling plate trails (doc/corners.md). The lowest node on the extraction is now a gate at -0.068 V, at sf, -40 C, 1.62 V.

## Model

**Trim raised the worst DNL of many instances.** With natural mismatch (about 0.22% per unit) 59 to 90 of 200 instances end with a larger worst DNL after trim, and 157 with nominal devices. The 16 dithered repeats leave about 0.04 LSB of measurement error in each difference, and the integration adds them up along the chain. The p95 after trim still stays under 0.29 LSB. The model prints the count as worse_after_trim.

## Logic flow

**Detailed routing did not converge.** The first RTL through the stock flow ended with 6,600 to 10,000 violations, mostly met1 shorts, after 24 to 56 CPU minutes. Each of the eight site muxes read all 576 bits of the precomputed option constants, so the design needed about 0.9 m of wire, and global routing put as much of it on met1 as on met2. The site muxes now select a level's two words and the level sum below, the sums are only as wide as their words need, met1 is derated to 0.6 in global routing and the pins stay off the left and right edges. Routing now ends at 0 violations.

**The flow script refused signoff's run folder.** Its first cut rejected any run folder inside the repository, but signoff runs a bench in a folder under build/. It now accepts folders under build/ and still refuses /opt and the source folders.

**Logic power judged on a vectorless estimate.** The flow first read the logic's power with OpenSTA's vectorless activity, comp at 0.5 transitions a cycle and the clock-gate enables at their duty. Everything else was propagated from those two, so the cycle count and the trial and known bits that it drives had almost no activity, and the routed logic read 0.192 mW. A gate-level simulation of the same routed netlist over 64 conversions gave 0.715 mW, most of it in the lookahead's adders, which recomputed every cycle. The flow now takes its activity from that simulation, and the logic keeps the site decisions of every code in a table filled once after trim_load, so its adders stand still during conversions (doc/logic_flow.md).

**Icarus accepted a broken elaboration.** A genvar used in a port expression of an instance inside a generate loop was later refused in an indexed part-select of the same block, with 256 errors, and iverilog still exited with 0. The RTL now passes a localparam copy of the genvar to the port. Every Icarus build (the cosimulation image, the logic bench and the flow's gate-level run) goes through tools/icarus.sh, which reads the log for errors as well as the exit code.

**The first latched table was larger than the flops it replaced were meant to be.** With one clock gate per entry, mux-tree reads and a fill of four cycles an entry, the stock synthesis gave 44,047 um2 before placement, against 40,000 um2 for the routed logic. The entries are now written a row at a time from a staging row, the reads are AND-OR trees on decoded selects, the fill runs one site datapath over ten steps an entry, an entry holds its three site choices as one base-3 number in 5 bits, and the ports take no buffers.

**Global routing stopped on congestion at 45 % utilization.** With met1 at an adjustment of 0.6 and the other layers at 0.2, GRT-0116 reported 49 overflows, mostly on met2 and met3. met2 to met5 now have 0.1. met1 at 0.4 instead routed globally but left about 4,300 violations after the first detailed-route pass, 1,950 of them met1 shorts, so met1 stays at 0.6.

**Hundreds of hold buffers on quasi-static inputs.** The inputs had a minimum input delay of 0 against a propagated clock about 1.7 ns late, so repair put 441 hold buffers on the test masks, trim_load and the reset. sleep, trim_load and rst_n each pass two flops and are now false paths, and the test masks have their hold checked against the edge before the one that reads them. About 200 hold buffers remain, on paths from the free-running clock into the gated domains, which -no_insertion_delay leaves unbalanced.

## Benches on the drawn blocks

**The offset known answer widened half the pair on the extraction.** The bench found the gate_n side of the pair by its drain, but the extraction names either diffusion of a finger first, so only half of the 5 um fingers were widened and the drawn preamplifier read -7.4 mV instead of about -18 mV. The side is now found by its gate and the output on either diffusion. A ratio of 1.40 then put the fingers at 7 um, in the next width bin of the model, and the trip point jumped beyond the bench's 20 mV range, so the ratio is 1.34 (-18.41 mV at tt).

**The comparator offset known answer read the drawn trip point.** On the extraction the reading with 5 mV planted was -4.833 mV, 0.03 mV inside its window, because the drawn comparator trips at +0.17 mV with nominal devices. The deck now runs a second search without the planted shift and the row judges the difference.

## Trim

**Trim search clipped at 5 sigma of comparator offset.** The search covers 0 to 15.5 LSB about a fixed pedestal of 8 LSB, so an offset of 8.7 LSB (the 64-sample mean less 5 sigma) and a 2 LSB difference overran its top. With the offset planted on the preamplifier pair (−18.55 mV at the top plates) and 2 LSB on P7, P7 read +0.5 LSB against +1.88 LSB in the netlist. A first test conversion now measures the offset and the differences are searched about a pedestal of 0, 8 or 16 LSB, whichever leaves the least offset. The same case reads +2.0 LSB, and the row trim_offset_known_answer holds it (Behavioural model, "Centred trim pedestal").

## Sleep

**A block deck read 26 to 98 uA in sleep.** The preamplifier, divider and latch alone drew the preamplifier's running current at ff_hot with everything off. The latch's NOR pair sat balanced in the operating point with comp_clk low, and nothing in the transient moved it. The deck now fires the latch once before sleep, and it reads 1.1 uA at ff_hot. The whole-circuit bench leaves the latch as the last conversion set it.

**Leakage of the sleep switches at ff_hot.** The whole circuit first read 9.86 uA in sleep at ff_hot against 10 uA. The replica header (4 um at l 0.15) and the two sleep inverters' PMOS, all off through sleep, leaked 0.47 uA of it. They are now l 0.5 (the header 14 um wide, for the same drop).

**Sleep edges lost past 10 us.** The bench's PWL writer prints four digits, so beyond 10 us a 0.2 ns edge became two points at the same time and the edge time moved by up to 0.5 ns. The sleep source is written with seven digits. The other sources still use the four-digit writer.

**Input load maxima read zero.** In the input load deck an `if` or a `gt` between two vectors read false in every pass of a loop that calls `reset`, so the largest capacitance stayed at its starting 0. The deck keeps its maxima with abs(), as the comparator decision deck already did.
