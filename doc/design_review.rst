Design review
=============

The plan was reviewed before design by reviewers who had only the requirements and the plan, and a
second round of cases followed. Each row below is a failing case they showed, what we changed, and
the test or run that covers it. "Exists" says whether that test or run is in the project now.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - LSB section sampled the input, then dropped to vss: P LSB node at -0.60 V at +95 % input,
       clamped by the reset junction (0.65 LSB at tt, 1.5 LSB at ff_hot)
     - high
     - LSB section does not sample and holds its code-0 state while tracking; sampling unit U on the
       MSB node keeps 128 sampled units; P LSB node reset to vlsb by an NMOS, N LSB node to vref by a
       PMOS; test-mode LSB moves go one way only
     - conversion bench at all three corners prints both LSB nodes' extremes; rows lsb_floor_p and
       lsb_ceiling_n
     - yes
   * - Bridge error cannot be trimmed: 7 delta stays at every eighth code, about 0.08 LSB per fF on
       the LSB node
     - high
     - Cb = (8 Cu + Cp)/7 with Cp estimated now and extracted later; compact LSB section
     - block bench stepping P0 to P2 against P3 on the extracted array; model test with a planted
       bridge error; model_dnl
     - no (array not drawn, model not built)
   * - Trim resolved only 1 LSB, so words were rounding noise
     - medium
     - single-sided final step of 0.5 LSB (T on the P array); 16 dithered repeats in the model;
       reltol 1e-4 in the trim bench; reference values include the LSB node's load
     - unit test with a planted 0.3 LSB difference (tests/test_trim.py); trim bench lists measured
       and netlist values of all 12 differences
     - yes (model part no)
   * - Preamplifier tail without headroom at ss_cold for a PMOS pair at vcm
     - high
     - preamplifier AC coupled through C_c, gates reset to vbias
     - comparator_noise deck prints tail Vsd and gain at every corner and temperature
     - yes
   * - TG dead band at ss_cold (80 kOhm near 0.8 V)
     - high
     - n-well of the PMOS follows the input while tracking; each TG sized with its component for
       R C <= 0.4 ns
     - sample_switch_rc deck, 0 to 1.2 V in 25 mV steps (0.334 ns worst at ss_cold)
     - yes
   * - Trim run and CI over their time budgets
     - medium
     - test conversions of 10 cycles; CPU rate measured and bench minutes set from it
     - README records the CPU rate and the bench times
     - yes
   * - Assembly selection too deep for one cycle
     - medium
     - per-level and option sums registered on trim_load; one fixed-level sum and three
       compare-select stages per trial
     - flow_setup_slow; logic bench over all 1024 codes with random words
     - logic bench yes, flow no
   * - One latch output sampled by two flops
     - medium
     - one flop registers the SR output and drives both the code bit and the candidate mux
     - gate-level simulation with SDF sweeping the decision edge across the clock edge
     - no; the RTL holds the fix and the Icarus bench checks the code against the applied assembly
   * - Greedy rule ignored fixed words (M = 65 picked +1/16 where 0 exists)
     - low
     - running sum starts at the fixed components' words, sites decided from the top
     - the case in the logic bench
     - yes
   * - valid flagged codes that no conversion made
     - low
     - a flag set in cycle 15 of a normal conversion, cleared by reset and test mode, gates valid
     - Icarus reset test
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - A fixed 0.35 V gate bias leaves the PMOS pair in triode at ff_hot (|Vthp| 0.31 V, drains
       near 0.8 V), so its gain collapses
     - high
     - vbias comes from a PMOS replica of the pair in vcm_divider (0.49 V at ss_cold, 0.74 V at
       tt, 1.03 V at ff_hot), and each diode load has a cross-coupled NMOS beside it
     - row preamp_gain (at least 4) on the comparator_noise deck at every corner and temperature
     - yes
   * - Preamplifier gates go below vss at the first trial near full scale and leak through the
       reset switch at ff_hot
     - medium
     - the replica raises the reset level where the threshold allows, and each driver's vss NMOS is
       turned on by a PMOS ramp from vref through a Miller capacitor, so a falling plate trails the
       rising ones at every process split and no trial dips a top plate
     - rows gate_floor_p, gate_floor_n, top_floor_p and top_floor_n on the conversion bench at every
       corner; row plate_race_dip on the driver_race bench; the conversion at the crossings on the
       extraction (doc/corners.md)
     - yes
   * - U sent to vss on both arrays shifts every code by 4 LSB
     - high
     - after sampling U goes to vss on the P array and to vref on the N array, as the complement
       rule gives
     - row code_offset (mean code error under 1 LSB) on the conversion bench at every corner;
       planted fault logic_u_on_vss, which the logic bench catches
     - yes

Third review: the first circuit as built
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - The trim rows cannot fail: natural mismatch keeps every difference under the 0.25 LSB that
       one transistor repeat resolves, so a bench that measured nothing would meet 0.75 LSB
     - high
     - a bench copy of the array with 2 LSB planted on P7, measured at tt against its netlist value
     - row trim_known_answer; planted fault trim_sign (polarities swapped in the difference
       arithmetic), which must fail it
     - yes
   * - The trim reference summed the P array only, while a differential test conversion sees the
       mean of the P and N components
     - medium
     - reference differences from the mean of the P and N groups of the simulated netlist, LSB
       weight from both LSB nodes
     - tests/test_array_netlist.py and tests/test_trim.py with unequal P and N values; trim bench
       prints both arrays' groups
     - yes
   * - Capacitance on the LSB node is not one number: to top_p it acts as bridge (0.6 LSB per fF),
       to the LSB bottom plates it changes their weights, to ground it is Cp (0.08 LSB per fF)
     - medium
     - extracted LSB-node capacitance split by its far net; bridge drawn at (8 Cu + Cp)/7 less the
       coupling to top_p; array bench loads lsb_p with the reset junction and the 0.5 fF route
     - array_dnl at every corner on the extraction (cdac_array configuration); trim bench reference
       from the extraction
     - yes
   * - Weights measured inside a sample run carry that sample's mismatch, which would add one array
       draw to all 200 model instances
     - low
     - the model takes systematic weights from the extraction at the corner's capacitance per area
       and sigma alone from a deck of kit units
     - model_dnl_untrimmed steady between samples
     - yes: 0.286 and 0.315 LSB on samples 1 and 2 at ff_hot, 125 C, about the spread of a p95 over 200
       instances (model bench)
   * - CI over its aim (32 minutes, 132 CPU minutes, 58 s per simulated us on one machine) and a
       later machine with 2 cores
     - medium
     - longest benches declared first; trim starts from a settled state while the conversion bench
       keeps the 3 us power-up
     - README records the wall and CPU time of a clean-clone CI
     - yes
   * - The noise split mixed reference planes (top plates against input)
     - low
     - the ktc_noise bench prints the input-to-top and top-to-gate ratios measured in the circuit
       and refers both kT/C terms to the input
     - row ktc_input_noise; the model bench's noise split at the input
     - yes
   * - The power row counts the analog blocks' vdd only; the logic runs in Icarus and draws nothing
     - low
     - the README says so beside the figure; the flow's OpenSTA power of the routed logic stands beside it
     - the flow bench's logic power (row logic_power)
     - yes
   * - The cross-coupled preamplifier loads might latch over corners, temperature and mismatch
     - medium
     - hysteresis measured with the gates floating behind C_c, up and down sweeps
     - row preamp_hysteresis at every corner, both temperature ends, 2 samples; planted fault
       preamp_load_widths
     - yes
   * - One planted component shows the trim but not the selection
     - medium
     - a pattern of six planted errors that the selection rule predicts to lower the worst DNL from
       2.77 to 1.16 LSB, trimmed on transistors, converted with and without its words
     - make planted (doc/corners.md), where the model matches all 64 transistor codes; the model
       bench's worse_after_trim (59 to 90 of 200 instances with mismatch, 157 with nominal devices)
     - yes
   * - The logic is larger and hungrier than the circuit it runs (0.30 mW against 0.15 mW)
     - medium
     - the site decisions of all 128 values of code[9:3] are worked out once after each trim_load
       into a clock-gated table that two muxes read, so no adder switches during conversions; the
       flow's power now uses the simulated activity of the routed netlist, which read 0.715 mW for
       the lookahead design that the vectorless estimate put at 0.192 mW
     - flow bench's logic power with a gate-level simulation of 64 conversions; logic bench
     - yes: 0.133 mW and 38,572 um2 once the table became latches read by the trials'
       narrowing (fourth review); 0.258 mW with the table of flops

Fourth review: lean logic, sleep, trim margin and the drawn comparator
----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 24 8

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - The assembly's timing budget counted to the wrong edge: the SDC put the drivers' 22.5 ns
       against the next rising edge and allowed 40 ns, while the latch fires at the falling edge
     - high
     - dp and dn constrained with -clock_fall output delays, so they must be valid 8.75 ns after
       the rising edge; only the decision flop and a 2:1 mux lie on that path in the RTL
     - flow_setup_slow with the corrected SDC; the flow prints dp_arrival_slow_ns
     - yes: dp and dn arrive 4.79 ns after the rising edge at ss_n40C_1v60, against 8.5 ns once
       the clock uncertainty is taken off (doc/logic_flow.md)
   * - Sleep held as reset would wipe the trim, and a bench at tt with nominal devices could not
       see it, because both assemblies weigh the same there
     - high
     - sleep holds the sequencer, track, comp_clk and valid only; rst_n alone clears the table;
       a fill that sleep interrupts begins again at wake, and the sequencer rests until it ends
     - sleep bench on the planted array with its exact words, at an input where zero words move
       the code by two (row wake_code); logic bench with sleep in mid-conversion, in test mode and
       during the fill
     - yes: first code after the wake exact at tt, ss_cold and ff_hot; 0 mismatches in the logic
       bench over 13 sleeps
   * - A second search step cannot widen the trim search, which covered the offset's mean plus
       4 sigma with 0.2 LSB to spare
     - high
     - an offset test conversion first, then the pedestal of 0, 8 or 16 LSB that leaves the least
       offset (S1 or P5 for levels 1 and 2, U and P4 above)
     - row trim_offset_known_answer: offset planted at the mean less 5 sigma (-18.55 mV at the
       top plates) with 2 LSB on P7
     - yes: 0.116 LSB with the centred pedestal, 1.384 LSB with the pedestal held at 8 LSB
       (Behavioural model, "Centred trim pedestal")
   * - Drawing the comparator breaks the benches and faults that read its device names and inner
       nets
     - high
     - decks made independent of device names: comparator_noise reads the latch's gm and
       threshold from kit replicas of the schematic's sizes, ktc_noise measures the gate node with
       a current probe, the offset known answer widens the pair by its nets; probed nets labelled
       in every layout; faults on the preamplifier patch its layout script and schematic together
       and build with make gds
     - every comparator and model row of signoff/skybisar.toml on the extraction; the faults
       preamp_load_widths, coupling_tenth and reference_left_on still caught, and the layout
       fault preamp_gate_beside_reset caught by comparator_offset
     - yes: the replica readings equal the device readings on the schematic within 0.1 %, and
       the probe gives the same gate node (0.616 pF at tt, -40 C); in the clean-clone CI run on
       bc350de every row is met on the extraction (comparator_noise 0.243 mV rms against 0.300 on
       the schematic) and all four faults are caught (Corners and crossings, "Drawn comparator")
   * - The read of a narrowing table still crosses the whole table in three of seven trials
     - low
     - the trials of bits 9 to 5 read 16 entries with code[4:3] = 00 for each candidate, and from
       the bit-4 trial on the row that the decided code[9:6] selects
     - flow's logic power with simulated activity (row logic_power)
     - yes: 0.133 mW at tt_025C_1v80 with the simulated activity of 64 conversions, against
       0.258 mW for the table of flops (doc/logic_flow.md)
   * - The input's load is mostly the sampling switches, and the datasheet left them out
     - medium
     - the input_load bench measures each input's whole load while tracking and the charge it
       takes back, and the datasheet states both
     - input_load bench at tt, ss_cold and ff_hot (Corners and crossings, "Input load")
     - yes: 4.30 to 4.92 pF over 0 to 1.2 V; up to 1.25 pC back into the source at the first trial
   * - Model DNL and INL leave out the drawn top_switch's LSB-node wiring; the datasheet did not
       say the inputs must hold until the last decision
     - medium
     - both stated in the datasheet
     - none: documents only
     - no
