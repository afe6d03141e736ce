# dowchop

dowchop is a clocked data slicer for the baseband of a 2.4 GHz low-IF OOK
receiver in SKY130. It decides the sign of a +/-2 mV differential input at
32 MHz and 4 Msym/s from a 1.62 V to 1.98 V supply, with a residual offset of
1 mV or less and no trim DAC.

The offset is removed by chopping with charge-domain demodulation. An input
chopper alternates the sign of the signal at the preamplifier on successive
clocks. An output chopper samples the preamplifier onto two MIM capacitor
pairs, C_A with one polarity and C_B with the other, and then shares their
charge, so the signal adds and the preamplifier offset and its 1/f noise
cancel. A StrongARM latch on the C_B plates decides, and a NAND SR latch holds
the decision on DEC. A SystemVerilog sequencer makes four decisions a symbol and
outputs their majority on SYM.

The whole slicer is drawn by gdstk scripts: a bias leaf, the core and the
phase generator, which pass DRC and LVS together, and every row that
simulates the slicer runs on its flat extraction. Every binding row of the
specification is met at its corners. A real-number SystemVerilog model takes
its parameters from block runs on the extracted slicer and agrees with the
transistors on the residual offset, and the sequencer is routed by the kit's
stock OpenROAD flow with positive slack at its slow and fast corners. Two
figures are open (section 2): the stretch row of the residual offset, and
the project's own row on the input current at the sample instant, which the
RSSI bank needs.

The datasheet, doc/datasheet.rst, gives the pins, the operation and timing
of one decision and one symbol, the test-mode procedure for a production
tester, the characteristics at each corner and over mismatch, the model, the
symbol error rate and the layout.

## 1. Blocks

The next diagram shows the blocks of the slicer. The five analog blocks in
the dashed box form the drawn core. The bias leaf, the core and the phase
generator form the drawn slicer, and the core and the phase generator a
lane, which takes its tail bias on NB so that several lanes can share one
bias leaf.

```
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
```

The files of each block are listed in the next table.

| Block | File | Contents |
|---|---|---|
| input chopper | spice/dowchop_inchop.spice | four lvt transmission gates, straight and crossed |
| preamplifier | spice/dowchop_preamp.spice | nfet_01v8_lvt pair (ABBA), res_high_po loads, cascode tail mirror 1:4 from NB, output clamp, neutralization capacitors |
| output chopper | spice/dowchop_outchop.spice | polarity-selecting track switches, pair resets, share switches, four MIM sampling capacitors, each two 3.5 x 3.5 um units, latch-load replica and trim capacitors on C_A, shielded plate buses |
| StrongARM latch | spice/dowchop_strongarm.spice | nfet_01v8 input pair 16/0.5 um on the C_B plates |
| SR latch | spice/dowchop_srlatch.spice | non-inverting isolation buffers, NAND SR latch on the active-low StrongARM outputs, DEC buffer |
| bias leaf | spice/dowchop_bias.spice, layout/part_bias.py | self-cascode reference branch on IREF, whose gate line NB feeds every tail, and a power-down NMOS that holds NB at VSS while EN is low |
| phase generator | spice/dowchop_phasegen.spice, layout/part_phasegen.py | break-before-make gating of requests and CHOP, reset pulses, switch and strobe drivers, drawn in two rows of kit transistors under the core |
| core | spice/dowchop_core.spice, layout/dowchop_core.py | input chopper, preamplifier, output chopper, StrongARM and SR latch with the wires between them |
| lane | spice/dowchop_lane.spice | core and phase generator with the phase wires between them, biased through NB |
| slicer | spice/dowchop_slicer.spice, layout/dowchop_slicer.py | bias leaf and one lane, the drawn cell that the benches simulate |
| sequencer | rtl/dowchop_seq.sv, flow/ | phase requests, capture of DEC, vote, test mode; its OpenROAD flow |
| model | rtl/dowchop_model.sv | real-number model of the core with the sequencer RTL |

## 2. Results

The next table gives each row of the specification and each row of the
project's own with its figure from the whole `signoff run` of
signoff/dowchop.toml that CI made on a clean clone of commit 4491547
(section 3). Every slicer bench simulates the flat extraction of the drawn
slicer (bias leaf, core and phase generator) with the sequencer, so the tool
labels their rows "on the schematic" only for the sequencer and the kit's
DEC load flop. The gain and noise rows hold the slicer's phase generator
static, and the latch-memory row simulates the schematic StrongARM and SR
latch.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| decode_typ, decode | 0 errors | 0 errors in 12 symbols at each corner | tt, ss_cold, ss_hot, ff_hot | extracted slicer, sequencer in d_cosim |
| delay | at most 3 ns | 1.63 ns | ss_cold | as decode |
| offset | 38 of 40 within 1 mV | 40 of 40 at ss_cold and at ss_hot | ss_cold, ss_hot | as decode |
| offset_stretch (printed, gates nothing) | 38 of 40 within 0.3 mV | 38 of 40 at ss_cold, 35 of 40 at ss_hot, missed | ss_cold, ss_hot | as decode |
| noise (a .noise estimate) | at most 300 uV rms | 48.5 uV rms at ff_hot, 35.2 at ss_cold | tt, ss_cold, ss_hot, ff_hot | extracted slicer, phases held |
| supply | at most 100 uA | 87.3 uA (75.3 analog, 12.0 sequencer) | tt | extracted slicer, sequencer as kit cells |
| testmode | at most 0.3 mV | 0.044 mV, worst of 10 samples | tt | as decode |
| gain | at least 12 | 15.10 | ss_cold | extracted slicer, phases held |
| model | at most 0.3 mV | 0.10 mV, worst of 5 samples | tt, 5 samples | as decode, against the model in Icarus |
| model_corners (own row) | at most 0.3 mV | 0.05 mV at ss_cold, 0.10 mV at ss_hot and at ff_hot, worst of 5 samples each | ss_cold, ss_hot, ff_hot, 5 samples each | as model |
| logic_bench | 0 failed checks | 0 of 1686 | tt | sequencer RTL around the model, in Verilator |
| logic_reset | 0 unknown outputs | 0 | tt | sequencer RTL in Icarus |
| flow_route | 0 violations | 0 | the flow's own | sequencer routed by the stock OpenROAD flow on sky130hd |
| flow_derate | at least 5% | 5% on cells and nets, early and late | the flow's own | as flow_route |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 9.05 ns and 0.65 ns | ss, -40 C, 1.60 V | as flow_route, with extracted parasitics |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 10.09 ns and 0.16 ns | ff, -40 C, 1.95 V | as flow_route, with extracted parasitics |
| tester_readout (own row) | at most 0.3 mV | 0.019 mV at every corner | tt, ss_cold, ss_hot, ff_hot | noise estimate of the extracted slicer |
| latch_memory (own row) | at most 0.05 mV | 0, under the bench's 4 uV resolution at the latch | ss_cold | schematic StrongARM and SR latch with extracted wire loads |
| input_current (own row, open) | at most 0.2 uA | 0.284 uA at ss_hot, missed; 0.132 at ss_cold, 0.068 at tt, 0.063 at ff_hot | tt, ss_cold, ss_hot, ff_hot | as decode |

The delay row is also judged by signoff/dowchop_core.toml on the extracted
core with the schematic bias leaf and phase generator (1.56 ns at ss_cold)
and by signoff/dowchop_slicer.toml on the extracted slicer (1.63 ns), each
with zero DRC errors and an LVS match (same CI run). The slicer is
166.9 x 75.5 um, 12601 um^2.

The input-current row is the project's own and serves the RSSI bank, whose
thresholds rest on the current that a lane far from its threshold draws at
its sample instant. It is open after three recorded attempts (signoff/pending
and dowchop design faults, section 17): at ss_hot the conducting input
device sits in triode behind the output clamp. The stretch row was met with
38 of 40 at both corners on the extracted core alone and is missed at ss_hot
on the extracted slicer, 35 of 40 on the locked draw and 35 of 40 on a second
draw (seed 2). On this draw the StrongARM's offset at the shared plates has a
sigma of 2.06 mV, the same as the StrongARM alone (2.04 mV), where the draw
of the core alone gave 1.58 mV.

The model bench runs the extracted slicer once for each corner and sample.
It measures the gain and raw offset of the preamplifier in each chopper
state with the clock held, and the settling, the share weight, the
StrongARM's threshold at the shared plates and the clock-to-DEC delay from
the plate voltages and DEC with the choppers frozen in PHASE 0. It then
bisects the chopped threshold of the transistors, and the model bisects it
again on those parameters. Both bisections resolve 0.05 mV. Over the 40
samples at each ss corner of `make model-mc` (commit f5ed9ea) the model
agrees within 0.15 mV, and the raw offset of PHASE 0 from the preamplifier's
own run and from the test-mode thresholds of `make mc` differs by 0.014 mV
sigma against 0.76 to 0.78 mV of raw offset sigma, so both come from one
mismatch draw. 1000 model samples drawn from these block parameters have a
residual sigma of 0.163 mV at ss_cold and 0.202 mV at ss_hot, all within
1 mV, and 938 and 864 of 1000 within 0.3 mV.

The sequencer routes to 63 cells of 853 um^2 (tap and fill cells left out)
on a 60 x 60 um die. The kit has no Liberty view at 1.98 V, so the fast
corner of the flow is taken at 1.95 V.

The four planted faults are each caught by the check they aim at in the
same run: the SR latch without its isolation buffers by latch_memory, a
missing via on the strobe between two leaves by LVS, a metal 1 strap along
each preamplifier load by gain, and a sequencer vote in which a tie sets SYM
by logic_bench.

## 3. Building and checking

The checks need the `signoff` command, which judges the project and is not
part of it, along with ngspice 45, Verilator, Icarus Verilog, Yosys with
read_slang, Magic, Netgen, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME,
KLayout, Python 3.11 with gdstk and matplotlib, and the sky130A kit under
$PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While a
row is unmet the last line is SIGNOFF OPEN, and signoff/pending lists every
open item with its reason and best figure.

The test command is

    make check

which installs the Python package, builds the d_cosim library, the
synthesized sequencer and the GDS of the core and of the slicer, writes the
device tables, runs pytest and the logic benches, regenerates the
datasheet's tables and plots from the committed records, prints
signoff/pending and runs `signoff run` on signoff/dowchop_core.toml (DRC,
LVS, extraction, the extracted delay row and the layout fault), on
signoff/dowchop_slicer.toml (DRC, LVS and extraction of the whole drawn
slicer and its extracted delay row) and on signoff/dowchop.toml (every row
of the specification on the extracted slicer, the model, the logic benches,
the sequencer's flow and three planted faults). .ci/run calls it.
signoff/dowchop_macro.limits.toml is locked for the drop-in macro, which is
not built yet, so no configuration includes it.

The other targets are listed in the next table.

| Target | Does |
|---|---|
| `make tables` | gm/ID, switch and gate-delay tables of the kit devices at the locked corners, under build/tables |
| `make typ` | decode at tt, and a +50 mV symbol before a -2 mV one at each alignment of 0 to 7 clocks |
| `make corners` | preamplifier, phase generator, noise and latch-memory benches over the ranges, and decode at the crossings |
| `make mc` | residual and raw offsets of the 40 samples at ss_cold and ss_hot by bisection, and the StrongARM alone |
| `make layout` | the GDS of the core and the slicer, their sign-off, the mirrored-pair and drive tables of the slicer, the layout plot and every row on the extraction |
| `make testmode SEED=7` | the test-mode bisection of two mismatch samples of the draw SEED (seeds 70001 and 70002 for SEED=7) |
| `make model` | the model bench on five samples at ss_hot, with a table of block parameters and both residuals |
| `make model-mc` | the model bench on 40 samples at each ss corner, then the records of the block parameters, of 1000 model samples and of the symbol error rate |
| `make logic` | the sequencer's own testbench, the testbench around the model, the reset test and the OpenROAD flow |
| `make datasheet` | the datasheet's tables and plots from the records in doc/records |
| `make records` | the records of `make mc`, `make corners`, `make testmode` and a sign-off run, from their run folders |
| `make stimulus` | regenerates the committed stimulus files in benches/ |

Each ngspice run uses one thread, and `signoff` runs mismatch samples and
corners in parallel. The benches take a largest step of 400 ps. Against
100 ps it moved the held latch input of two offset samples at ss_hot by less
than 0.2 uV and the delay at ss_cold by 0.008 ns, and it ran about 1.5 times
faster. The run-minutes of each bench in the CI run are given in the next
table.

| Bench | Runs | Simulated a run | Run-minutes | Longest run (s) |
|---|---|---|---|---|
| model | 20 | 1.94 us | 38.5 | 127 |
| offset | 80 | 0.385 us | 36.6 | 37 |
| testmode | 10 | 2.94 us | 31.8 | 220 |
| decode | 4 | 3.2 us | 14.4 | 233 |
| input_current | 4 | 0.61 us | 2.9 | 48 |
| supply | 1 | 1.1 us | 2.8 | 169 |
| flow (OpenROAD, two threads) | 1 | | 1.5 | 91 |
| delay (three configurations) | 3 | 0.51 us | 1.7 | 36 |
| noise, preamp, latch_memory, logic, reset | 8 | | 1.0 | 22 |

The planted faults took 34 s of wall time in all. The run-minutes are taken
from the times of each run folder's files, 131 run-minutes in all. The
drawn phase generator and the flat extraction cost about 45% more
run-minutes than the extracted core with the schematic phase generator did
(82 run-minutes at commit 3bbc0c8). The whole `.ci/run` on a clean clone of
commit 4491547, with an empty HOME, took 19.9 minutes of wall time on 8
cores, builds, tables and tests included. Its last lines were SIGNOFF PASS
for signoff/dowchop_core.toml and signoff/dowchop_slicer.toml and SIGNOFF
OPEN for signoff/dowchop.toml, whose only open item is the input-current row
of signoff/pending. The latest `.ci/run` on a clean clone, of commit 2346205,
with the same circuits and benches and an empty HOME, took 13.0 minutes of
wall time on 8 cores and ended as the run of 4491547 did. An earlier run of
the same circuits (commit a7ef1a2) on the same machine took 33.1 minutes,
over the 30-minute aim, while its single runs took about twice as long (its
longest decode run 568 s against the 233 s above).
`make corners` takes about 22 minutes, `make mc` about 38 minutes and
`make model-mc` about 22 minutes on 8 cores (commit f5ed9ea).
