.. ============================================================================
.. datasheet.rst   dowchop slicer datasheet
.. ============================================================================

=================================
dowchop clocked data slicer
=================================

1. Description
==============

dowchop is a clocked data slicer for the baseband of a 2.4 GHz low-IF OOK
receiver in SKY130. It decides the sign of a +/-2 mV differential input at
32 MHz and 4 Msym/s from a supply of 1.62 V to 1.98 V. The residual offset
limit is 1 mV, and the design has no trim DAC.

The offset is removed by chopping with charge-domain demodulation. An input
chopper reverses the sign of the signal at the preamplifier on alternate
clocks. An output chopper samples the preamplifier output onto two MIM
capacitor pairs, C_A in one chop state and C_B in the other with the opposite
polarity, and then shares their charge. The signal adds, and the offset and
1/f noise of the preamplifier cancel. A StrongARM latch on the C_B plates
decides, and a NAND SR latch holds the decision on DEC. A sequencer in
SystemVerilog makes four decisions a symbol and gives their majority on SYM.

The whole slicer is drawn and extracted: a bias leaf, the analog core and
the phase generator. The sequencer is simulated as its RTL or as kit cells.
Every figure below says whether it comes from the real-number model, a
schematic or an extraction, and names the run that made it by command and
commit. "Extracted slicer" means the flat extraction of the drawn slicer,
capacitance only, and "extracted core" the extraction of the core alone,
with the bias leaf and the phase generator as schematics.

2. Block diagram
================

The next diagram shows the blocks of the slicer and the signals between them.
The five analog blocks in the dashed box form the drawn core. The bias leaf,
the core and the phase generator form the drawn slicer.

::

   IREF --->[bias leaf]--- NB -----+
   EN   ---------^                 |
            +- - - - - - - - - - - | - - - - - - - - - - - - - - - - - - - - - - - - - - - - -+
            '  +---------+    +----v----+    +----------------+    +---------+    +-------+   '
   INP  ----'->|  input  |--->|   pre-  |--->| output chopper |--->|StrongARM|--->|NAND SR|-----+---> DEC
   INN  ----'->| chopper |--->|amplifier|--->| C_A, C_B (MIM) |--->|  latch  |--->| latch |   ' |
            '  +----^----+    +---------+    +--------^-------+    +----^----+    +-------+   ' |
            '       |                                 |                 |                     ' |
            +- - - -|- - - - - - - - - - - - - - - - -|- - - - - - - - -|- - - - - - - - - - -+ |
                    | CHOP       TRACK, RESET, SHARE  |                 | STROBE                |
                    |                                 |                 |                       |
               +------------------------------------------------------------------+             |
               |                         phase generator                          |             |
               +---------------------------------+--------------------------------+             |
                                                 ^ phase requests, CHOP                         |
               +------------------------------------------------------------------+             |
   CLK   ----->|                            sequencer                             |<------------+
   RST_N ----->|                    synchronisers, slot count,                    |----> SYM
   TEST  ----->|                    DEC capture, vote of four                     |----> SYM_VALID
   PHASE ----->|                                                                  |
               +------------------------------------------------------------------+

3. Pins
=======

The pins of the IP are listed in the next table.

.. list-table:: Pins
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - analog in
     - Differential input, common mode 1.1 V (1.0 V to 1.2 V)
   * - IREF
     - analog in
     - 10 uA reference current into the bias leaf's diode-connected NMOS,
       not counted in the supply current
   * - EN
     - in
     - Bias enable of the drawn slicer; low holds NB and every tail off.
       Benches hold it high
   * - CLK
     - in
     - 32 MHz clock, 50% duty
   * - RST_N
     - in
     - Reset, active low, asserted asynchronously and released synchronously
       inside
   * - TEST, PHASE
     - in
     - TEST high freezes both choppers in the state PHASE
   * - SYM, SYM_VALID
     - out
     - Majority of four decisions, and its one-clock valid pulse
   * - DEC
     - out
     - Raw latch decision, one every two clocks
   * - VDD, VSS
     - supply
     - Analog core supply and ground
   * - VDDD, VSSD
     - supply
     - Sequencer supply and ground, at the same voltage as VDD

4. Operation
============

4.1 One decision
----------------

One decision takes two clocks, the four half-cycles h0 to h3 in the next
table. Pair C_A resets and then tracks in the low half of the first clock,
and C_B does the same in the low half of the second. The reset of C_A starts
only once the share is sensed off, so it lasts 0.3 to 1.0 ns over the
ranges against 0.7 to 1.6 ns for C_B on the extracted slicer (``make
corners``, commit f5ed9ea, and dowchop design faults, section 18). The two pairs share in the next high half, and the
StrongARM strobes in the low half that follows. The share and strobe of
decision k therefore fall in h0 and h1 of decision k+1. The phase generator
turns a switch on only after the switches that must not overlap with it are
sensed off, and CHOP changes only after the track switch that closes the
previous sample has opened.

.. list-table:: Phases of one decision by clock half
   :header-rows: 1

   * - Half-cycle
     - CLK
     - Input chopper
     - C_A
     - C_B
     - Share
     - StrongARM
   * - h0
     - high
     - state 0, after C_B opens
     - holds
     - holds
     - on, C_A with C_B
     - reset
   * - h1
     - low
     - state 0
     - resets, then tracks with polarity 0
     - holds the latch input
     - off before C_A resets
     - strobes and decides
   * - h2
     - high
     - state 1, after C_A opens
     - holds
     - holds
     - off
     - reset
   * - h3
     - low
     - state 1
     - holds
     - resets, then tracks with polarity 1
     - off
     - reset

The sequencer captures DEC on the rising edge that ends h1, half a clock
after the falling CLK edge that starts h1. The strobe-to-DEC delay of section
6.3 starts at the strobe line inside the slicer, which follows the falling
CLK edge through the phase generator, so DEC changes later after the falling
CLK edge than the figure given. The measured break-before-make gaps over the
ranges are given in section 6.6.

4.2 One symbol
--------------

A symbol lasts eight clocks and holds four decisions. The slot counter starts
on the third rising CLK edge after RST_N rises, and the receiver must align
its symbols to that edge as given in the next table, where n counts symbols
from 0. The vote of symbol n takes the decisions sampled inside symbol n, so
the capture in the first slot of a symbol, which holds the last decision of
the previous symbol, goes to the previous vote.

.. list-table:: Symbol timing, in rising CLK edges after RST_N rises
   :header-rows: 1

   * - Event
     - Rising edge
   * - Slot counter starts
     - 3
   * - Symbol n starts at the input, a quarter clock after the edge
     - 3 + 8n
   * - SYM and SYM_VALID of symbol n
     - 12 + 8n

The latency from the start of a symbol to its SYM is 8.75 clocks (273 ns).
The decoder tolerates an input pattern that starts up to two clocks later
than the table gives (dowchop design review rows, section 2). A tie of two
decisions against two keeps the previous SYM, and SYM_VALID pulses once for
every symbol.

5. Test mode
============

5.1 Procedure for a production tester
-------------------------------------

With TEST high both choppers stay in the state PHASE and both pairs sample
with that polarity. The decision threshold is then the residual offset plus
the raw offset of the preamplifier in PHASE 0, and the residual offset minus
it in PHASE 1. A tester reads both offsets as follows.

1. Hold TEST high and PHASE low, and wait four decisions (eight clocks) for
   the sequencer's synchronisers and the held samples.
2. Bisect the input over +/-8 mV in nine steps. At each step set the input,
   discard the next two decisions on DEC, and then take the majority of at
   least 101 decisions.
3. Set PHASE high, wait four decisions and bisect again.
4. Compute the offsets from the two thresholds T0 (PHASE low) and T1 (PHASE
   high).

The readout is

::

   residual offset           = (T0 + T1) / 2
   raw offset of PHASE 0     = (T0 - T1) / 2

The rules of the procedure are summarised in the next table.

.. list-table:: Tester rules
   :header-rows: 1

   * - Event
     - Rule
   * - TEST or PHASE changes
     - Wait four decisions (eight clocks) before the first step
   * - Input changes
     - Discard the next two decisions on DEC
   * - Each bisection step
     - Majority of at least 101 decisions
   * - Window and steps
     - +/-8 mV in nine steps

The majority is needed because every decision carries the noise of the
slicer. The tester model applies the procedure at the .noise estimate of
each corner, and its worst readout error is the row ``tester_readout`` in
sections 6.2 and 6.3.

5.2 Test-mode bench
-------------------

The test-mode bench runs the same procedure without noise, because ngspice
devices are silent in a transient. It takes one decision a step and bisects
+/-4 mV in eight steps in each frozen phase and +/-0.8 mV in five steps with
chopping. It skips one decision after each step and three after a change of
TEST or PHASE, which its known timing allows. A threshold outside a window
fails the run. The next table gives the thresholds of one such run, and the
plot below it shows its steps.

.. include:: datasheet/testmode.rst

6. Electrical characteristics
=============================

6.1 Operating conditions and corners
------------------------------------

The slicer is specified for the operating conditions in the next table.
Benches drive every input through 1 kOhm with 100 ps edges and load DEC with
a sky130_fd_sc_hd__dfxtp_1 flop.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply, VDD and VDDD
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 85 C
   * - Input common mode
     - 1.0 V to 1.2 V
   * - Reference current IREF
     - 10 uA
   * - Clock
     - 32 MHz, 50% duty
   * - Symbol rate
     - 4 Msym/s, eight clocks a symbol

The sign-off corners are defined in the next table.

.. list-table:: Sign-off corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

6.2 Sign-off rows
-----------------

The next table gives every row of the three sign-off configurations with
its limit, its worst figure and its status in the CI run. The row
``offset_stretch`` is the stretch row, which is printed and gates nothing.
The rows ``tester_readout``, ``latch_memory``, ``model_corners`` and
``input_current`` are the project's own. The input current at the sample
instant, which the RSSI bank needs, misses its 0.2 uA at ss_hot and stands
open as out of reach after three recorded attempts (dowchop design faults,
section 17).

.. include:: datasheet/signoff.rst

6.3 Characteristics at the sign-off corners
-------------------------------------------

The next table gives the main characteristics at the four sign-off corners
from the same CI run. An empty cell is a corner at which the bench does not
run. The noise is the input-referred noise of the preamplifier band plus the
sampling kT/C, a .noise estimate, because ngspice has no periodic noise
analysis.

.. include:: datasheet/characteristics.rst

The strobe-to-DEC delays are taken from the strobe line at the StrongARM
inside the slicer, at 50% of the supply, to DEC at 50%. That strobe follows
the falling CLK edge through the phase generator, so DEC changes later after
the falling CLK edge at the pin than the figures given.

6.4 Offset distribution
-----------------------

The residual offset of each mismatch sample is the threshold of a chopped
bisection. The raw offset of PHASE 0 as the tester reads it is half the
difference of the two frozen thresholds, which holds the raw offsets of both
chopper states together, and the threshold sigma of each phase also holds the
residual. The first table below gives the distribution over the 40 fixed-seed
samples at ss_cold and ss_hot. The second gives the offset bench of the CI
run on the same samples, which decides fixed inputs of +/-1 mV and +/-0.3 mV
and counts a sample when both signs decide right. In the plot the dashed
lines mark the 1 mV limit and the dotted lines 0.3 mV.

.. include:: datasheet/offset.rst

The raw offset of each chopper state alone is measured at the preamplifier
by the model bench (section 6.7) on the 40 fixed-seed samples at ss_cold and
ss_hot. It is referred to the preamplifier input, so an offset of the
preamplifier alone gives the same value in both phases. The next table gives
its sigma in each phase, the largest difference between the phases, and the
sigma of the mean of the two phases, which corresponds to the raw offset
sigma of the first table.

.. include:: datasheet/offset_phases.rst

6.5 StrongARM offset
--------------------

The next table gives the offset of the StrongARM alone at its input (the
C_B plates) over the same 40 samples. Referred to the slicer input it is
divided by the gain to the latch of section 6.4.

.. include:: datasheet/strongarm.rst

6.6 Ranges and crossings
------------------------

The next two tables span the supply and temperature ranges at the tt, ss
and ff process settings, with resistors and capacitors as in the corner of
that process, and then the crossings and the input common-mode range. The
gain row is judged at ss, 1.62 V, -40 C only, and the latch memory is at the
4 uV resolution of its bisection. Decode runs at the crossings and at the
common-mode points.

.. include:: datasheet/ranges.rst

6.7 Real-number model
---------------------

The real-number model describes the analog core in SystemVerilog and runs
with the sequencer RTL. It holds the input chopper, a preamplifier with a
gain, a raw offset for each chopper state and an output time constant, and
the output chopper, which tracks each pair with its polarity and shares the
charge of C_A and C_B. The StrongARM is modelled by an offset and a
clock-to-DEC delay, and the SR latch holds its decision.

The parameters of the model are measured by the model bench, one ngspice run
of the extracted slicer and the sequencer RTL in d_cosim for each corner and
mismatch sample. With the clock held, the
input steps to +3 mV and -3 mV in each chopper state, and the settled levels
of the preamplifier output give the gain and raw offset of that state. The
fraction of the settled level that C_A reaches in its track window gives the
output time constant. A share of C_A, holding a known static level, with C_B
gives the weight of C_A in the shared charge. Six steps in frozen PHASE 0
give the threshold of the StrongARM at the shared plates, and the delay is
taken from the falling clock edge to DEC. The same run then bisects the
chopped threshold of the transistors, and the model bisects it again with
the measured parameters. Both bisections span +/-1.6 mV in six steps, so
they resolve 0.05 mV, and an offset error of 0 means that both thresholds
fall in the same 0.05 mV bracket.

The model leaves out the charge that each sampling switch injects as it
opens and the coupling of the chopper's transitions through the open
sampling switches. In the model bench at ss_cold, seed 30001, on the
extracted core before the slicer was drawn (``signoff sim`` of the model
bench), these put the shared plate voltage 0.5 mV above the
model's with the chopper frozen and within 0.03 mV of it with the chopper
running. Because the StrongARM's threshold is taken in frozen PHASE 0, this
difference is most of the model's error in the tables below. It also leaves
out the 2.55 fF between each A and B plate, through which the held pair A
follows pair B's track by about 2% (dowchop design faults, section 16).
The runs of ``make model-mc`` and their records were made at commit
f5ed9ea.

The next table gives the mean and sigma of every block parameter over the
samples of each corner, with the raw offsets referred to the preamplifier
input as in section 6.4.

The table after it compares the residual offset of the model with that of
the transistors on the same samples. The CI figures follow it: the row
``model`` runs its five samples at tt, and the project's own row
``model_corners`` holds the model to the same limit on five samples at each
of the other sign-off corners.

.. include:: datasheet/model.rst

For the distribution, 1000 model samples a corner are drawn from the mean
and covariance of the measured block parameters, so the raw offsets of the
two chopper states keep their correlation, and the delay is taken at its
mean. The next table gives their residual offset, again by the model's
bisection at 0.05 mV, beside the residual of the extracted slicer from the
test-mode bench of section 6.4. The histogram shows both as a share of
samples, with the 1 mV limit dashed.

.. include:: datasheet/model_distribution.rst

6.8 Symbol error rate
---------------------

The symbol error rate is counted on the real-number model, because such runs
are too long for transistors. Decision noise is added at the input at the
.noise estimate of the extracted slicer at each corner, taken from the sign-off
record that the run names, and a pseudo-random symbol pattern is decoded at
each amplitude from 0.5 mV to 3 mV. The rate is counted for the median and
the worst of the 1000 model samples of each corner in section 6.7, with the
residual offset of each sample. A point with no error is given as below one
error in its symbols. The next table gives, for each sample, the largest
amplitude with an error, the amplitude from which no error is counted and the
rate at the specified 2 mV, and the plot below it shows every point.

.. include:: datasheet/ser.rst

7. Area and layout
==================

7.1 Slicer
----------

The drawn slicer is 166.9 um wide and 75.5 um high (``make layout``). The
analog core (149.9 x 60.0 um) sits in one row with the bias leaf
(14.0 x 60.0 um) on its left, so that NB and the two inputs cross from the
leaf into the core on straight metal 2. The phase generator (130.9 x 15.5 um)
lies under the core with its VSS rail against the core's, and each of its
outputs rises on one straight metal 2 wire to the core pin above it. A metal 1
strap right of the core joins the phase generator's VDD rail to the core's.
The core and the phase generator form the lane, which takes NB as a pin. The
next table gives the area and wiring capacitance of each drawn cell from its
extraction in the CI run.

.. include:: datasheet/area.rst

.. figure:: plots/layout.png

   Drawn slicer, plotted by ``make layout`` (the plot was committed with
   commit f0c6530).

The core places three parts, each drawn from the kit's Magic device
generators, and joins them with straight metal 2 wires. The matching drawn
in each part of the slicer is listed in the next table.

.. list-table:: Matching drawn in each part of the slicer
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Matching
   * - Input chopper
     - Straight and crossed gates in mirrored columns about the axis, each
       drive in a metal 3 lane across both halves
   * - Preamplifier
     - Input pair in one row as dummy, A, B, B, A, dummy, with six 11 um
       fingers a device. Loads as two 33.25 um segments each, interleaved
       with dummy segments. Tail mirror as unit devices side by side with a
       dummy at each row end. The output clamp and the neutralization
       capacitors drawn as mirror images about the axis, each capacitor over
       its clamp device, with the output wires shielded where they cross
   * - Output chopper
     - Each sampling capacitor as two 3.5 x 3.5 um units in a
       common-centroid column (B, A, A, B from the axis outward, mirrored
       below) inside a ring of dummy units. The P half is drawn once and
       mirrored. A replica of the StrongARM input pair loads the A plates,
       and a 1.9 x 1.9 um trim capacitor on each A plate, in the dummy slot
       beside its unit, makes up the B plates' longer route to the latch,
       so that both pairs weigh the same in the share. A grounded metal-3
       shield runs between the A and B plate buses
   * - StrongARM and SR latch
     - One half drawn and mirrored about the axis, with the tail switch on
       the axis and the strobe along it. SETN and RSTN are mirrored up to the
       first isolation inverters, which sit beside the StrongARM. Where they
       cross onto the opposite gates, SETN runs in metal 3 and RSTN in
       metal 2, and a 1.4 um metal-3 strap on RSTN balances the two
   * - Bias leaf
     - Reference mirror and cascode drawn as the tail's unit devices on the
       tail's rows, each between two dummies, so that the 1:4 mirror sees
       the same device and row on both sides
   * - Phase generator
     - Two rows of kit transistors about a shared VDD rail, each gate from
       a template of the schematic's sizes. The two drivers of each
       complementary pair are mirror images, and their outputs rise to the
       core on straight metal 2 wires of one length

Supply, ground and tail currents run in metal 1 or above with via arrays.
The next table gives the extracted wiring capacitance of each mirrored pair
of nets as ``make layout`` prints it.

.. list-table:: Wiring capacitance of the mirrored nets, extracted slicer (``make layout``, commit f0c6530)
   :header-rows: 1

   * - Nets
     - P side (fF)
     - N side (fF)
     - Difference (fF)
   * - Preamplifier outputs POUTP, POUTN
     - 84.057
     - 83.985
     - +0.072
   * - A plates AP, AN
     - 32.372
     - 32.377
     - -0.006
   * - B plates and latch inputs BP, BN
     - 38.772
     - 38.773
     - -0.001
   * - StrongARM outputs SETN, RSTN
     - 11.959
     - 11.953
     - +0.006
   * - Isolation inverter outputs SETI, RSTI
     - 4.395
     - 4.239
     - +0.156

The strobe couples 0.040 fF onto BP and 0.039 fF onto BN. Every sampling,
reset and share drive couples equally onto both plates of each pair, to
within 1 aF. The difference on POUTP is a common load of both chopper states,
which chopping cancels.

The two nets of each complementary drive pair run to the core on wires of
equal length, but they differ in load, as the next table gives (same run).
The complement of each pair (CSB, TASB and the others) also drives the
input of its partner's driver and, for the track and chopper drives, a
break-before-make sense inverter, so all but RBB carry 1 to 10 fF more.
Each drive reaches both plates of a pair alike, so the difference moves the
two halves of a transmission gate apart in time, not the two plates.

.. list-table:: Wiring capacitance of the complementary drives, extracted slicer (``make layout``, commit f0c6530)
   :header-rows: 1

   * - Drives
     - True (fF)
     - Complement (fF)
     - Difference (fF)
   * - CS, CSB
     - 9.214
     - 14.771
     - -5.557
   * - CX, CXB
     - 9.188
     - 14.585
     - -5.397
   * - TAS, TASB
     - 13.576
     - 14.585
     - -1.010
   * - TAX, TAXB
     - 10.819
     - 17.058
     - -6.239
   * - TBS, TBSB
     - 10.787
     - 21.113
     - -10.326
   * - TBX, TBXB
     - 11.189
     - 21.686
     - -10.498
   * - RA, RAB
     - 13.170
     - 18.684
     - -5.514
   * - RB, RBB
     - 14.287
     - 13.094
     - +1.194
   * - SH, SHB
     - 11.026
     - 14.849
     - -3.824

7.2 Sequencer
-------------

The sequencer is synthesized, placed and routed by the kit's stock OpenROAD
flow (OpenROAD-flow-scripts, platform sky130hd) on a die of 60 x 60 um. Its
timing is analysed on the routed design with the wiring that the flow
extracts, at two corners with a delay derate of 5%, early and late. The slow
corner takes the Liberty view ss at -40 C and 1.60 V, because at 1.60 V the
ss cells are slower cold than hot. The fast corner takes ff at -40 C and
1.95 V, because the kit has no Liberty view at 1.98 V. The flow runs as the
bench ``flow`` of the sign-off run, and the next table gives its figures with
the rows that judge them.

.. include:: datasheet/sequencer.rst

8. Recorded runs
================

Every generated table and plot above is made by ``make datasheet`` from the
records in the next table, and ``make records`` collects the records from the
run folders.

.. include:: datasheet/runs.rst
