.. ============================================================================
.. design_review.rst   faults found in the plan and how each is covered
.. ============================================================================

==========================
dowchop design review rows
==========================

1. Faults of the plan
=====================

Five reviews of the plan found the faults below before any simulation of
the parts they concern. The first (R1 to R10) hunted ordinary operation,
limits and mode changes, and budgets. The second (S1, S2) came later, and the
third (L1 to L4) read the plan for the drawn core and the NAND SR latch. Rows
N1 and N2 are repairs of the first cut that the third review asked for. The
fourth (P1 to P5) read the plan for the drawn slicer, the drop-in macro and
the RSSI bank, and the fifth (B1, B2) the redesigned bank. Each row gives the
failing case, its severity, the fix taken and the test or run that covers
it. Figures name the run that made them, and say whether they come from the
schematic or the extracted core or slicer.

.. list-table::
   :header-rows: 1
   :widths: 6 28 10 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - CHOP leaves on the edge that ends a track window, so the preamplifier
       slews into the closing sample, and overlapping chopper drives short
       the input.
     - costs margin
     - The phase generator changes CHOP only after both track switches are
       sensed off, and the straight and crossed gates are break-before-make.
     - ``make corners``, phase bench: track-to-chop gap 0.43 ns and chopper
       gap 0.35 ns (transmission-gate overlap gap 0.31 ns) at ff_hot, the
       fastest corner. The decode bench runs with these phases.
   * - R2
     - The capture in slot 0 holds the previous symbol's last decision, so a
       vote over slots 0 to 3 ties at every symbol change.
     - blocks decode
     - The vote of symbol n takes captures in slots 1 to 3 of symbol n and
       slot 0 of symbol n+1. RST_N is released synchronously.
     - ``make logic``: the sequencer's own testbench gives 0 failures in
       10427 checks, and the testbench around the real-number model
       (row logic_bench) 0 failures in 1686 checks with three parameter
       sets, at 0, 1 and 2 clocks late. Both list 3 to 7 clocks late as
       failing (section 2).
   * - R3
     - The sequencer draws more than the 15 uA planned.
     - costs margin
     - Sequencer budgeted at 25 uA from the synthesized flop count.
     - Supply bench with 20 synthesized kit flops (41 cells): 59.8 uA
       analog, 10.8 uA digital, 70.7 uA in all at tt.
   * - R4
     - Bisection of every offset sample does not fit the CPU budget.
     - blocks the run time
     - Offset rows from fixed inputs at +/-1 and +/-0.3 mV. Bisection only
       in the test-mode bench, all steps in one ngspice run.
     - Offset bench, 40 samples at ss_cold and at ss_hot. The run-minutes of
       each bench are recorded with the CI run (dowchop, section 3).
   * - R5
     - Memory of a strong symbol in the held samples flips the weak symbol
       after it.
     - product failure
     - Each pair is shorted differentially for an equal time at the start
       of its track window. The tester discards two decisions after a change.
     - ``make typ``: +50 mV then -2 mV at every alignment of 0 to 7 clocks.
       No error at 0, 1 and 2 clocks late, which includes the case of one
       decision late. At 3 to 7 clocks 2 or 3 of 6 symbols fail, as any
       pattern does outside the vote window (section 2).
   * - R6
     - The gain budget was set at ss_cold, but ss_hot gives the lowest
       gm/ID among the offset corners.
     - costs margin
     - Pair widened for a gain of 12 or more at ss_hot.
     - ``make corners`` on the extracted core: gain 15.10 at ss_cold, 12.12
       at ss_hot, 10.56 at ff_hot.
   * - R7
     - The StrongARM offset was credited to its input pair alone.
     - can block the offset row
     - nfet_01v8 input pair 16/0.5 um, NMOS cross pair 4/0.5 um, PMOS cross
       pair 8/0.5 um.
     - Offset bench, 40 samples at ss_cold and ss_hot, on the extracted
       core: 40 of 40 within 1 mV at both. ``make mc``: the StrongARM alone
       has an offset sigma of 2.04 mV at ss_hot over the 40 samples, under
       the 2.5 mV budget (schematic).
   * - R8
     - At 0.9 V input common mode and ss_cold the chopper and sampling
       switches are nearly off.
     - costs margin
     - Input common mode 1.1 V, lvt chopper gates, switches sized for
       5 kOhm at ss_cold.
     - ``make corners`` on the extracted core, preamp bench at ss_cold:
       chopper 2.60 kOhm, track switch 5.50 kOhm, over the 5 kOhm budget by
       10%. The noise bench includes the 1 kOhm source and the chopper.
       ``make corners`` at 1.0 V and 1.2 V common mode: chopper 3.73 and
       2.01 kOhm at ss_cold, and decode without error at ss_cold and
       ff_hot.
   * - R9
     - The cascode tail has almost no room at ss_cold with a low input
       common mode.
     - costs margin
     - Input range 1.0 V to 1.2 V; tail devices sized for 2 Vdsat of
       0.15 V or less.
     - ``make corners`` on the extracted core at 1.1 V and ss_cold: mirror
       Vdsat 0.16 V and cascode Vdsat 0.05 V, over the 0.15 V budget, with
       0.33 V of margin left on the tail. At 1.0 V common mode and ss_cold
       the tail keeps 0.25 V of margin over the cascode's Vdsat, and decode
       has no error.
   * - R10
     - The sampling time constant ignored the switch resistance and cap
       high.
     - minor
     - Budget (RL + Rswitch)(C + Cnode) of 5 ns or less at ss_hot.
     - ``make corners`` on the extracted core: time constant 1.71 ns and
       0.880 of the final value reached in the track window at ss_hot.
   * - S1
     - Only the drawn leaves would be checked. A strobe wire coupling 1 fF
       more to one C_B plate than to the other gives 1.35 mV of input
       offset, and a short or swapped pair between leaves would pass every
       leaf check.
     - product failure
     - The whole core cell gets its own configuration of kind analog, with
       DRC and LVS against spice/dowchop_core.spice, and the delay, offset
       and decode benches run on the extraction of the whole core with the
       wires between leaves.
     - signoff/dowchop_core.toml: zero DRC errors, an LVS match against
       spice/dowchop_core.spice and a delay of 1.63 ns on the extraction
       (CI run of commit 3bbc0c8). Every slicer row of signoff/dowchop.toml
       simulates the extracted core (dowchop datasheet, section 6.2).
   * - S2
     - A bisection on a tester takes one decision a step, so decision noise
       can move the search off by more than 0.2 mV.
     - product failure
     - The tester procedure takes the majority of at least 101 decisions at
       each step (dowchop datasheet, section 5.1).
     - The noise bench feeds its estimate to the tester model
       (dowchop/tester.py), and the project's row tester_readout holds the
       worst readout error of 2000 trials under 0.3 mV at every corner:
       0.034 mV at ss_hot with 101 decisions, against 0.153 mV with one.
   * - L1
     - The model's block runs and the transistor residual would come from
       different mismatch draws, so the model row fails by chance.
     - blocks the model row
     - The model bench measures the block parameters on the same core
       netlist as the residual, in one ngspice run with static drives.
     - Model bench (``make model-mc``, 40 samples at ss_cold and at ss_hot,
       commit 96a7be1): the raw offset of PHASE 0 from the static
       preamplifier run and from the slicer's own thresholds differs by
       0.043 mV sigma at ss_cold and 0.045 mV at ss_hot, against a raw
       offset sigma of 0.82 mV at both, so both come from one draw. The
       model agrees with the transistors within 0.15 mV in all 80 samples,
       and the model row holds at every corner in CI (dowchop datasheet,
       section 6.7).
   * - L2
     - SETN and RSTN ran between two leaves outside the symmetry rules. 1 fF
       more on one 65 fF output is about 0.16 mV at the input.
     - costs margin
     - The first isolation inverters are drawn beside the StrongARM,
       mirrored about its axis, and SETN and RSTN are mirrored up to them.
     - ``make layout`` prints the extracted wiring capacitance of each
       mirrored pair (dowchop datasheet, section 7.1). SETN/RSTN first
       differed by 0.26 fF at their crossing, a common 0.6 mV at the plates,
       and a metal-3 strap on RSTN brings them to 0.006 fF (dowchop design
       faults, section 15). The preamplifier outputs differ by 0.09 fF, the
       A and B plates by 0.006 fF and 0.001 fF, and the strobe couples
       0.040 and 0.039 fF onto BP and BN. The offset rows run on the
       extraction.
   * - L3
     - A StrongARM ground strap in li1 is about 1.3 kOhm, which no check
       would see, and the planned fault on one C_B plate moves no row.
     - product failure
     - Supply, ground and tail currents run in metal1 or above with via
       arrays. The layout fault is a missing via on the strobe path.
     - The fault tests/faults/strobe_via_missing.patch, entered in
       signoff/dowchop_core.toml, is caught by LVS (port STB lacks the
       StrongARM's strobe gates).
   * - L4
     - The noise bench read the load noise by device name, which the
       extraction renumbers, so the noise row would fail at every corner.
     - blocks the noise row
     - The noise bench instantiates the core with static drives and sums
       every resistor-body contribution in a post script; probes go by
       net name.
     - Noise row on the extracted core at every corner: 37.6 to 57.4 uV rms,
       with six resistor bodies (two loads of two segments, two dummies)
       summed (CI run, dowchop datasheet, section 6.3).
   * - N1
     - The first cut's SR latch was a NOR latch behind inverters, where the
       specification names a NAND SR latch.
     - not as specified
     - NAND SR latch on the active-low StrongARM outputs, behind
       non-inverting buffers (dowchop design faults, section 10).
     - The project's row latch_memory holds the threshold difference just
       after a 0 and a 1 under 0.05 mV at the input at ss_cold. The planted
       fault tests/faults/srlatch_no_isolation.patch (buffers left out) moves
       it to 0.21 mV and is caught (CI run of commit 3bbc0c8).
   * - N2
     - A whole sign-off run took 45 minutes on a clean clone, against the
       30 minutes the plan allows with the extracted core in it.
     - blocks the run time
     - One decision at each offset level (0.385 us a run), test-mode
       windows of +/-4 mV in each frozen phase and +/-0.8 mV chopped from
       the raw-offset spread of ``make mc`` (2.94 us a run), 3 symbols in the
       supply bench, and a largest step of 400 ps, which moved the held
       latch input of the offset runs by less than 0.2 uV and the delay at
       ss_cold by 0.008 ns against 100 ps.
     - The run-minutes of each bench are recorded with the CI run (dowchop,
       section 3). The whole ``.ci/run`` on a clean clone of commit 3bbc0c8
       took 12.8 minutes on 8 cores with the extracted core, the model
       bench at every corner and the sequencer's flow in it.
   * - P1
     - With ALIGN high and the input 3 to 5 clocks off, every vote of an
       alternating preamble ties or keeps its sign, so an aligner driven by
       changes of the vote never moves the slot counter.
     - product failure
     - Events come from changes between consecutive raw decisions inside a
       vote window, by their position, and the preamble is at least 24
       symbols.
     - Not built yet: the symbol alignment comes with the drop-in macro
       (signoff/pending, dowchop_macro).
   * - P2
     - With EN low and CLK running, the clocked flops and the phase
       generator's clock path draw 15 to 20 times the 1 uA idle budget.
     - blocks the power-down row
     - A kit clock gate at the macro's clock entry stops the sequencer and
       the phase generator while EN is low.
     - Not built yet: the clock gate and the idle-current run come with the
       macro (signoff/pending, dowchop_macro). The bias leaf already holds
       NB at VSS while EN is low.
   * - P3, P4
     - The input choppers of the far lanes draw a current through the RSSI
       ladder, and the reference source impedance compresses the taps.
     - blocks the bank's rows
     - The bank was redesigned around the lane's input current at its sample
       instant (rows B1 and B2).
     - Not built yet (signoff/pending, dowchop_bank).
   * - P5
     - Four drawn slicers each with their own reference branch would share
       IREF five ways, so each tail would carry 8 uA instead of 40 uA.
     - product failure
     - The reference branch left the preamplifier for a bias leaf. The lane
       (core and phase generator) has an NB pin and no reference branch, and
       the slicer is one bias leaf and one lane.
     - LVS of the drawn slicer against spice/dowchop_slicer.spice, and the
       gain row on its extraction: 15.10 at ss_cold, 12.85 at tt, the same
       as the core with its own reference branch (preamp bench, extracted
       slicer, commit 73abe73).
   * - B1
     - A lane far from its threshold draws its input current at the sample
       instant through the shared RSSI source and ladder, and moves the top
       threshold by 2.66 mV at ss_cold.
     - blocks the threshold row
     - A clamp across the preamplifier outputs. It is 32/0.5 rather than
       2/0.5, and 40 fF of neutralization from each input to the opposite
       output was added, because the planned clamp gave 0.93 uA at ss_hot
       (dowchop design faults, section 17).
     - Row input_current on the extracted slicer: 0.284 uA at ss_hot against
       0.2 uA, out of reach after three recorded attempts and listed in
       signoff/pending; 0.132 at ss_cold, 0.068 at tt and 0.063 at ff_hot.
       The locked rows stay met on the same netlist.
   * - B2
     - The ladder's wiring resistance moves the taps, and capacitance-only
       extraction cannot see it.
     - product failure
     - Links inside each unit, feeds under 1 Ohm, resistances printed by the
       layout script and added to the threshold bench.
     - Not built yet (signoff/pending, dowchop_bank).

2. Decode alignment
===================

The sequencer's testbench moves the input pattern late by 0 to 7 clocks
against the slot counter. With a vote window of four decisions and no timing
recovery, alignments of 0 to 2 clocks decode without error and 3 to 7 clocks
do not. The receiver must start its symbols on the third rising CLK edge
after RST_N rises, within two clocks late, as the datasheet states
(dowchop datasheet, section 4.2).
