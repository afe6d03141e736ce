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

The analog core is drawn and extracted. The phase generator is simulated as
its schematic and the sequencer as its RTL or as kit cells. Every figure below
says whether it comes from the real-number model, a schematic or the
extracted core, and names the run that made it by command and commit.
"Extracted core" means the extraction of the drawn core, capacitance only,
with the phase generator as schematic unless the table says otherwise.

2. Block diagram
================

The next diagram shows the blocks of the slicer and the signals between them.
The five analog blocks in the dashed box form the drawn core.

::

   IREF ---------------------------+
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
     - 10 uA reference current into a diode-connected NMOS, not counted in
       the supply current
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
table. Pair C_A resets for about 1 ns and then tracks in the low half of the
first clock, and C_B does the same in the low half of the second. The two
pairs share in the next high half, and the StrongARM strobes in the low half
that follows. The share and strobe of decision k therefore fall in h0 and h1
of decision k+1. The phase generator turns a switch on only after the
switches that must not overlap with it are sensed off, and CHOP changes only
after the track switch that closes the previous sample has opened.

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

The sequencer captures DEC on the rising edge that ends h1, 15.6 ns after
the strobe. The strobe-to-DEC delay is given in section 6.3, and the measured
break-before-make gaps over the ranges in section 6.6.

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

The next table gives every row of the two sign-off configurations with its
limit, its worst figure and its status in the CI run. The row
``offset_stretch`` is the stretch row, which is printed and gates nothing.
The rows ``tester_readout`` and ``latch_memory`` are the project's own.

.. include:: datasheet/signoff.rst

6.3 Characteristics at the sign-off corners
-------------------------------------------

The next table gives the main characteristics at the four sign-off corners
from the same CI run. An empty cell is a corner at which the bench does not
run. The noise is the input-referred noise of the preamplifier band plus the
sampling kT/C, a .noise estimate, because ngspice has no periodic noise
analysis.

.. include:: datasheet/characteristics.rst

6.4 Offset distribution
-----------------------

The residual offset of each mismatch sample is the threshold of a chopped
bisection, and the raw offset of PHASE 0 is half the difference of the two
frozen thresholds. PHASE 1 sees the same raw offset with the opposite sign,
so one sigma serves both phases, while the threshold sigma of each phase also
holds the residual. The first table below gives the distribution over the 40
fixed-seed samples at ss_cold and ss_hot. The second gives the offset bench
of the CI run on the same samples, which decides fixed inputs of +/-1 mV and
+/-0.3 mV and counts a sample when both signs decide right. In the plot the
dashed lines mark the 1 mV limit and the dotted lines 0.3 mV.

.. include:: datasheet/offset.rst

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

The parameters of the real-number model, taken from block runs on the
extracted core at each corner, and its agreement with the transistors on the
residual offset (row ``model``) are not recorded yet, because the model
bench is not built. The row stands pending in section 6.2.

.. include:: datasheet/model.rst

6.8 Symbol error rate
---------------------

Runs too long for CI, such as the symbol error rate against the input
amplitude, use the real-number model.

.. include:: datasheet/ser.rst

7. Area and layout
==================

7.1 Analog core
---------------

The drawn core is 149.9 um wide and 60.0 um high (``make layout``). The next
table gives its area and wiring capacitance from the extraction in the CI
run.

.. include:: datasheet/area.rst

.. figure:: plots/layout.png

   Drawn core, plotted by ``make layout`` (the plot was committed with commit
   97d897f).

7.2 Sequencer
-------------

The area, cell count and slack of the sequencer from the kit's stock
OpenROAD flow are not recorded yet, because the flow is not built. Its rows
stand pending in section 6.2.

8. Recorded runs
================

Every generated table and plot above is made by ``make datasheet`` from the
records in the next table, and ``make records`` collects the records from the
run folders.

.. include:: datasheet/runs.rst
