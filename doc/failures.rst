.. ============================================================================
.. failures.rst   design failures met, with cause and fix
.. ============================================================================

=====================
dowchop design faults
=====================

Each design failure met while building the slicer is kept here with its cause
and its fix, in the order in which it was found. The runs of entries 1 to 10
simulated the schematic; later entries name the netlist of each run.

1. Transmission gates wired with gate and source swapped
========================================================

The first run of the whole core at tt held both preamplifier outputs at
0.37 V and drew about 1 mA from VDD, and DEC never changed. The transmission
gates of the input chopper, the output chopper and the chop latch of the phase
generator had been written as drain, source, gate, bulk. The kit's MOS
subcircuits take drain, gate, source, bulk, so the switch signals drove the
channels and the analog nodes drove the gates. Every gate was rewritten in the
kit's order. The same run then decided a +/-2 mV input correctly with 22 mV at
the latch.

2. Transient stops at a clock edge
==================================

With ngspice's default largest step, the core's transient stopped with
"timestep too small" at a clock breakpoint. A largest step of 20 ps cured it
but cost about 110 s of CPU for each simulated microsecond. The benches now
use 100 ps, which runs three times faster. The held latch input at each
strobe differs from the 20 ps run by less than 0.04 mV, which is 3 uV at the
slicer input.

3. Offset bench printed only pass counts
========================================

The first offset run with two mismatch samples was refused by the sign-off
tool, because both samples printed the same 0 or 1 and nothing showed that
mismatch acted. The bench now also prints the input-referred offset of the
chain ahead of the latch, taken from the held latch input at +1 mV and -1 mV,
and the gain from the input to the latch.

4. Stray votes between symbols were not counted
===============================================

The decode measurement counted an extra SYM_VALID pulse only when it fell
outside the pattern. A known-answer test with a stray vote halfway between two
symbols found it. Each vote is now given to the nearest edge where a symbol is
due, and any edge with no vote, two votes, a late vote or the wrong bit is an
error.

5. Share switch still on when a pair reset began
================================================

In the first phase generator the pair resets started on the clock edge
itself, while the share switch that opens on the same edge was still turning
off, so a reset could short the shared pair. The strobe waited for the share
only through a minimum inverter. The share drive is now sensed through a slow
inverter (SHL), and the resets of both pairs and the strobe wait for it. The phase bench prints the share-to-reset and
share-to-strobe gaps at every corner.

6. Chopper break-before-make gap too short at ff_hot
====================================================

The straight and crossed gates of the input chopper were sensed off through
the same slow inverters as the track switches. At ff_hot the gap between one
set opening and the other closing fell under the 0.3 ns of the plan. The
chopper sense now uses longer inverters (L = 1.6 um).

7. Preamplifier and sampling network short of their budgets
============================================================

The first sizes (pair devices 44/0.5 um, loads 62 um long, 7 x 7 um sampling
capacitors, track switches of 1 um NMOS and 2 um PMOS) left the gain at ss_hot
and the settling of the track window short of the plan's budgets of a gain of
12 at ss_hot and a 5 ns time constant with cap high. The pair devices went to
66/0.5 um for a higher gm/ID, the loads to 66.5 um, the capacitors to 5 x 5 um
and the track and reset switches to 2.5 um NMOS and 4 um PMOS.

8. Test-mode readout off by up to 0.35 mV from latch hysteresis
===============================================================

The first ten-sample test-mode run at tt (``signoff sim`` of the testmode
bench) read one sample 0.35 mV off the chopped threshold, and every bisection
ended with all its decisions equal after the first change. The held latch input of that sample showed that the
latch decided 1 only above about 7 mV after a 0 and already below 2 mV after
a 1. The NAND SR latch loaded the two StrongARM outputs unequally through
its Miller capacitance, by the state it held, so the latch favoured its
previous decision. Isolation inverters were then put between the StrongARM and
a NOR SR latch. The same sample decided at 3.0 to 3.3 mV whatever the previous
decision, and its readout error fell to 0.05 mV. That latch was not the NAND
SR latch that the specification names (section 10).

9. Strong-weak bench counted a vote past its pattern
====================================================

The first ``make typ`` run reported one error at every alignment. The decoded
symbols matched the pattern, but the transient ran on to the vote after the
last symbol, which the strict comparison counts as a stray vote. The run now
ends between the last vote of the pattern and the next one.

10. NOR SR latch in place of the specified NAND latch
=====================================================

The repair of entry 8 had changed the latch type to a NOR latch behind
inverters, which meets the rows but is not the circuit the specification
names. The SR latch is now a NAND latch on the StrongARM's active-low outputs,
behind non-inverting buffers of two inverters a side, so each StrongARM output
drives one inverter gate whatever the latch holds. The latch-memory bench
measures the threshold at the latch input just after a 0 and just after a 1.
On the schematic core, before it was drawn, the two agree at ss_cold to the
bench's 4 uV resolution (``signoff sim`` of latch_memory at ss_cold), against
3.47 mV at the latch input, 0.29 mV referred to the input, with the buffers
left out. On the same schematic the delay at ss_cold is 0.89 ns (``signoff
sim`` of delay at ss_cold), and the worst test-mode readout error of the ten
samples at tt is 0.069 mV (``signoff sim`` of testmode at tt, 10 samples).

11. Stretch row missed on the extracted core
============================================

The offset bench on the extracted core gave 37 of 40 samples within 0.3 mV at
ss_cold and at ss_hot against the stretch row's 38 (``signoff sim`` of offset
at both corners, 40 samples), and every sample within 1 mV. The residual is
the StrongARM's own offset (2.04 mV sigma at ss_hot, ``make mc``) over the
gain to the latch, plus the chain ahead of the latch (0.055 mV sigma at
ss_hot). On the extraction the gain to the latch at ss_hot is 10.4 to 11.1,
against 11.5 on the first cut's schematic, because the drawn wires of the
preamplifier outputs (57 fF each, 15 fF of it to the tail bus beside them)
and of the sampling plates (31 and 38 fF) slow the track settling to 0.885 of
the final value at ss_cold, from 0.925.

One attempt doubled the area of the StrongARM's input pair (32/0.5 um) and
cross pairs (8/0.5 and 16/0.5 um), with the replica on the A plates to match,
drawn and clean in DRC and LVS. On the extraction it gave 39 of 40 at ss_cold
and still 37 of 40 at ss_hot, and the delay at ss_cold rose from 1.61 to
2.01 ns (``signoff sim`` of offset and delay at both ss corners). The larger
gates on the plates lowered the gain to the latch at ss_hot to 9.9 to 10.3
and raised the sigma of the chain ahead of the latch to 0.074 mV, which spent
the lower latch offset. The change was not kept. The next lever is the
settling of the drawn preamplifier outputs, whose buses run beside the tail
bus of the input pair.

The real-number model then weighed three levers on the block parameters of
the 40 samples of ``make model-mc`` at each ss corner, with 1000 model
samples a case (``python3 -m dowchop.model_mc whatif``, seed 1). As drawn,
918 of 1000 samples fall within 0.3 mV at ss_hot and 961 at ss_cold. Halving
the output time constant, which the track window cannot give without a
smaller sampling capacitor, raises ss_hot to 944. Ten percent more
preamplifier gain, with the slower settling of the larger load, gives 932.
A StrongARM offset lower by a factor of 1.41 gives 970 if it costs no
settling and 956 with the 25% longer time constant that the larger gates of
the first attempt brought. At 956 of 1000 the chance of 38 of 40 is 0.74
and at 970 it is 0.88, against 0.35 as drawn, so none of these levers alone
makes the stretch row sure at ss_hot.

Entries 15 and 16 then repaired three errors that the plan budgets at zero,
each drawn, clean in DRC and LVS and run on the extraction (``signoff sim``
of offset at both ss corners, 40 samples). The balanced StrongARM outputs
alone gave 38 of 40 at ss_cold and 36 of 40 at ss_hot; with the A-plate trims
as well, 38 and 37 (commit fc26035); with the shield between the plate buses
and the trims retuned, 38 and 38 (commit 96a7be1), which meets the stretch
row at both corners. It is met without margin: samples 8 and 12 stay outside
at both corners, at -0.375 and +0.425 mV at ss_hot by chopped bisection
(``make mc``, commit 96a7be1), and each of these layouts draws the chain's
mismatch anew (entry 16). The 1000 model samples drawn from the block
parameters of ``make model-mc`` at the same commit put 976 within 0.3 mV at
ss_cold and 940 at ss_hot, so another draw of 40 samples would meet the row
with a chance of about 0.93 at ss_cold and 0.57 at ss_hot, against 0.80 and
0.35 before the repairs.

12. make testmode refused one sample
====================================

``make testmode SEED=7`` stopped before any simulation, because ``signoff
sim`` takes no mismatch sample count of 1 (it takes 0, or 2 or more). The
target now runs two samples of the draw SEED (seeds 70001 and 70002 for
SEED=7), which gave readout errors of 0.050 and 0.066 mV at tt on the
extracted core.

13. Model bench read the preamplifier before it had settled
===========================================================

The first model bench runs took the static preamplifier output 38 ns after
each input step. With a sampling pair on it the output settles with a tail of
about 10 ns at ss_cold, because the pole of the drawn output wires and plates
meets the pole of the input pair's gates behind 1 kOhm and the chopper, so
the reading fell 2 to 5% short of the final value. The model's gain came out
at 14.4 to 14.6 at ss_cold, against 15.1 from the preamplifier bench, and the
raw offsets of the two chopper states differed by 0.17 mV in every sample,
which the circuit cannot do (``signoff sim`` of the model bench at every
corner, seeds 30001 and 30002, extracted core). The bench now takes each
static level from three samples of its tail, 10 ns apart, and extrapolates
the exponential. On the same runs this gives a gain of 15.06 and 15.00 at
ss_cold, and raw offsets of the two chopper states that agree within
0.001 mV.

14. Model bench window too narrow at ff_hot
===========================================

The frozen bisection of the model bench first searched +/-0.8 mV about the
preamplifier's own offset. At ff_hot, seed 30001, the StrongARM's offset at
the plates was 10.9 mV, 1.0 mV at the input over a gain to the latch of 9.5,
so the latch decided one way at every step and the run failed. Both
bisections of the bench now search +/-1.6 mV in six steps, to the same
0.05 mV.

15. StrongARM outputs unequal at their crossing
===============================================

The 40 samples of ``make mc`` (commit d6e785f) had a mean residual of
+0.070 mV at ss_hot and +0.046 mV at ss_cold, and the StrongARM's threshold
at the shared plates from ``make model-mc`` (commit b67f076) had a mean of
+0.69 and +0.51 mV, 2.9 standard errors from zero: an offset common to every
sample. The pair table of ``make layout`` had SETN 0.26 fF heavier than RSTN.
The outputs cross onto the opposite gates with SETN in metal 3 and RSTN in
metal 2, and the metal-3 half couples more to the supply straps; swapping the
layers moved the difference to -0.25 fF. Each output carries about 65 fF, so
0.26 fF is a 0.4% load imbalance, about 0.6 mV at the plates.

A metal-3 strap of 1.4 um on RSTN beside the crossing, under the VDD strap,
now brings the difference to +0.006 fF, and each output's coupling to VDD and
to VSS within 0.03 fF of the other's. With the shift gone, the offset bench
gave 38 of 40 samples within 0.3 mV at ss_cold and 36 of 40 at ss_hot
(``signoff sim`` of offset at both corners, 40 samples, extracted core): the
three samples outside at ss_hot stayed outside, and one that the shift had
held inside at -0.28 mV moved out.

16. Preamplifier offset let through the share
=============================================

The chopped residual of each sample followed the preamplifier's raw offset.
In the 40 samples of ``make mc`` (commit d6e785f), the chopped threshold less
the mean of the two frozen thresholds, which holds no raw offset, was -0.067
times the raw offset at ss_hot and -0.076 times at ss_cold, with a
correlation of -0.94: the share cancelled only 93% of the preamplifier
offset, about 0.06 mV sigma at the input. A transient of the extracted core
without mismatch, driven through the phases of one decision with an input
that follows the input chopper, so that the preamplifier sees a constant
1 mV as an offset would, showed the same: the shared plates held 5.7% of the
pairs' swing at ss_hot and 7.4% at ss_cold. Two causes were found.

The pairs weighed unequally. Tracking one pair at +1 and -1 mV while the other
was reset, then sharing, gave a weight of 0.470 for pair A and 0.508 for
pair B at ss_hot (their sum is 0.978 because the channels of the share
switches take a part of the charge), and an AC run of the same netlist gave
125 fF on each A plate and 135 fF on each B plate. The B plates carry the
route to the latch (37.6 against 31.2 fF of wiring) and the latch's own
wiring, so the drawn core missed the C_A to C_B imbalance of at most 1% that
the dowchop architecture (section 4) budgets. A MIM trim capacitor on each A
plate, in the dummy slot of the array beside its unit, now brings both
weights to 0.489 at ss_hot.

The held pair A moved while pair B tracked. The A and B plate buses ran side
by side in metal 3 and coupled 5.05 fF on each side, so in the half-cycle in
which pair B resets and tracks to the opposite polarity, the held A plates
followed by 3.7% of B's swing. A grounded metal-3 shield now runs between
the two buses, and the coupling is 2.55 fF; most of what is left lies in
the columns of the share switches, whose stubs reach both buses.

With the trim alone (1.8 x 1.8 um, commit fc26035) the transient kept 2.6%
at ss_hot and 4.1% at ss_cold, and the offset bench gave 38 of 40 within
0.3 mV at ss_cold and 37 of 40 at ss_hot. With the shield and the trim
retuned to 1.9 x 1.9 um (commit 96a7be1) the transient keeps 1.7% and 3.2%,
the sigma of the chain ahead of the latch falls to 0.034 mV at ss_hot and
0.038 mV at ss_cold, from 0.055 and 0.064 mV, and the stretch row is met with
38 of 40 at both corners (``signoff sim`` of offset at both corners, 40
samples, extracted core). In ``make mc`` the chopped threshold less the
mean of the frozen ones is now -0.030 times the raw offset at ss_hot and
-0.033 times at ss_cold (commit 96a7be1), from -0.067 and -0.076. The rest
of the 3.2% at ss_cold is not traced yet.

Each of these layouts changes the order of the devices in the extracted
netlist, and with it the mismatch draw of each sample: the raw offset of
sample 1 at ss_cold is +0.28 mV at commit d6e785f, -0.55 mV at fc26035 and
-0.66 mV at 96a7be1 (``make mc``). The 38 of 40 of the stretch row is one
draw of 40 samples, met without margin (entry 11).

17. Input current at the sample instant above 0.2 uA at ss_hot
===============================================================

The RSSI bank needs each lane to draw at most 0.2 uA into either input at
the instant its track switch opens, with its input 25 to 150 mV from the
threshold and a 1 kOhm source (row input_current). The planned clamp of two
diode-connected 2/0.5 lvt devices across the preamplifier outputs gave
0.34 uA at ss_hot and 0.23 uA at ss_cold on the schematic, and 0.93 uA at
ss_hot on an extraction of the slicer drawn with that clamp and the first
drawn phase generator (a scratch assembly of commits 60c35ea and 51b6dad).
Two terms remained. At
50 mV the output is not clamped, and its settling tail couples into the
gates through the pair's gate-drain capacitance. At 100 and 150 mV the
conducting input device sits in triode behind the clamp, because its drain
falls to the tail node, and most of the current flows into both inputs.

Runs on the schematic with the clamp width and an ideal neutralization
capacitor as parameters (not committed) gave 0.28 to 0.33 uA at ss_hot for
a clamp of W = 4 to 16 alone and 0.30 uA for 40 to 100 fF of neutralization
alone. Together, a 32/0.5 clamp and 40 fF from each input to the opposite
output gave 0.15 uA. These were taken into the slicer, with kit MIM
capacitors of 4.5 x 4.5 um (0.164 uA at ss_hot on the schematic, commit
b7676c3). On the extracted slicer they gave 0.41 uA at ss_hot, because the
drawn phase generator had shortened the track window (entry 18). With the
shorter reset delay line the extracted slicer gives 0.284 uA at ss_hot,
0.132 at ss_cold, 0.068 at tt and 0.063 at ff_hot (``signoff sim`` of
input_current at commit 73abe73, extracted slicer). The row stays
open with that figure. A clamp of two PMOS diodes, each in a well tied to
its source, would limit the output near |Vtp| and keep the conducting
device out of triode; it is the next lever for the bank.

18. Drawn phase generator shortened the track window
=====================================================

The first extraction of the slicer with the drawn phase generator made
every slow path of the phase generator 1.7 times slower than the schematic:
the reset pulse of pair B grew from 1.31 to 2.18 ns at tt and to 3.10 ns at
ss_cold, and the track window fell from 13.5 to 11.7 ns at tt and to 9.5 ns
at ss_cold. The long-channel inverters of the reset delay line (W/L =
0.42/1) drive about 7 fF of gate each, and the drawn wiring adds 3.5 to
5.4 fF to each of their nets, with a part of it coupled to the clock. The
four delay-line inverters are now a cell of their own with L = 0.6, and the
break-before-make sense inverters keep L = 1. On the extracted slicer the
track window is 13.4 ns at tt and 11.9 ns at ss_cold, the reset of pair B
1.05 ns at tt and 0.81 ns at ff_hot, and every gap stays at or above
0.48 ns at ff_hot. A length of 0.5 or 0.8 did not fit the drawn row. The
reset of pair A starts only once the share is sensed off, so it is 0.31 ns
at ff_hot. The reset switch is no weaker than the track switch (1.35 kOhm at
ff_hot in the preamplifier bench) and shorts two plates of about 80 fF each,
so 0.31 ns is still more than five time constants.

19. Preamplifier bench stopped at its last time point
======================================================

Once its transient grew to 115 ns so that the clock stays high for a whole
half-cycle, the preamplifier bench failed at its very last point with
'timestep too small' on a source branch, at some corners and not others,
and only in the HSPICE compatibility mode in which the sign-off tool runs
ngspice. Moving the end time or turning behavioural sources into linear
ones only moved the failure to another corner. The switch-resistance copy
now takes a constant drive, set from a first operating point, and the
transient's largest step is 20 ps, which passes at all four corners.
