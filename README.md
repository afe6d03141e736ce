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

The core is drawn by a gdstk script and passes DRC and LVS, and every row
that simulates it runs on its extraction. Every binding row of the
specification is met at its corners, except those whose parts are not built
yet (section 8).

## 1. Blocks

The IP consists of six analog leaf blocks, two parent netlists and the
sequencer, as listed in the next table. The core is the drawn cell, and the
slicer adds the phase generator and the estimated loads of the phase wires.

| Block | File | Contents |
|---|---|---|
| input chopper | spice/dowchop_inchop.spice | four lvt transmission gates, straight and crossed |
| preamplifier | spice/dowchop_preamp.spice | nfet_01v8_lvt pair (ABBA), res_high_po loads, self-cascode tail mirror 1:4 from IREF |
| output chopper | spice/dowchop_outchop.spice | polarity-selecting track switches, pair resets, share switches, four MIM sampling capacitors, each two 3.5 x 3.5 um units, latch-load replica on C_A |
| StrongARM latch | spice/dowchop_strongarm.spice | nfet_01v8 input pair 16/0.5 um on the C_B plates |
| SR latch | spice/dowchop_srlatch.spice | non-inverting isolation buffers, NAND SR latch on the active-low StrongARM outputs, DEC buffer |
| phase generator | spice/dowchop_phasegen.spice | break-before-make gating of requests and CHOP, reset pulses, switch and strobe drivers |
| core | spice/dowchop_core.spice, layout/dowchop_core.py | input chopper, preamplifier, output chopper, StrongARM and SR latch with the wires between them |
| slicer | spice/dowchop_slicer.spice | core, phase generator and estimated phase wire loads |
| sequencer | rtl/dowchop_seq.sv | phase requests, capture of DEC, vote, test mode |

## 2. Pins

The pins of the IP are listed in the next table.

| Pin | Direction | Description |
|---|---|---|
| INP, INN | analog in | differential input, common mode 1.1 V (1.0 V to 1.2 V) |
| IREF | analog in | 10 uA reference current into a diode-connected NMOS |
| CLK | in | 32 MHz clock, 50% duty |
| RST_N | in | reset, active low, released synchronously inside |
| TEST, PHASE | in | TEST high freezes both choppers in the state PHASE |
| SYM, SYM_VALID | out | majority of four decisions, and its one-clock valid pulse |
| DEC | out | raw latch decision, one every two clocks |
| VDD, VSS, VDDD, VSSD | supply | analog core and sequencer supplies, both at the same voltage |

## 3. Operation

One decision takes two clocks. Pair C_A tracks in the low half of the first
clock and C_B in the low half of the second, each after a differential reset
of about 1 ns. The two pairs share in the next high half, and the StrongARM
strobes in the low half that follows. The sequencer captures DEC on the rising
edge 15.6 ns after the strobe.

The slot counter starts on the third rising CLK edge after RST_N rises. The
receiver must start symbol n a quarter clock after rising edge 3 + 8n, and the
decoder tolerates a pattern up to two clocks later than that (dowchop design
review rows, section 2). SYM and SYM_VALID for symbol n appear on rising edge 12 + 8n, 8.75
clocks (273 ns) after the symbol starts. A tie of two against two keeps the
previous SYM.

## 4. Results

The next table gives each binding row of the specification and each row of
the project's own with its figure from the whole `signoff run` of
signoff/dowchop.toml that CI made on a clean clone (section 8). The slicer
benches simulate the extracted core with the schematic phase generator and
the sequencer, so the tool labels their rows "on the schematic" for the phase
generator. The gain and noise rows simulate the extracted core alone, and the
latch-memory row the schematic StrongARM and SR latch.

| Row | Limit | Figure | Corners | Netlist |
|---|---|---|---|---|
| decode_typ, decode | 0 errors | 0 errors in 12 symbols at each corner | tt, ss_cold, ss_hot, ff_hot | extracted core, schematic phase generator, sequencer in d_cosim |
| delay | at most 3 ns | 1.62 ns | ss_cold | as decode |
| offset | 38 of 40 within 1 mV | 40 of 40 at ss_cold and at ss_hot | ss_cold, ss_hot | as decode |
| offset_stretch (printed, gates nothing) | 38 of 40 within 0.3 mV | 37 of 40 at ss_cold and at ss_hot, missed | ss_cold, ss_hot | as decode |
| noise (a .noise estimate) | at most 300 uV rms | 58.4 uV rms at ff_hot, 38.3 at ss_cold | tt, ss_cold, ss_hot, ff_hot | extracted core |
| supply | at most 100 uA | 76.6 uA (65.6 analog, 11.0 sequencer) | tt | extracted core, schematic phase generator, sequencer as kit cells |
| testmode | at most 0.3 mV | 0.097 mV, worst of 10 samples | tt | as decode |
| gain | at least 12 | 15.10 | ss_cold | extracted core |
| logic_reset | 0 unknown outputs | 0 | tt | sequencer RTL in Icarus |
| tester_readout (own row) | at most 0.3 mV | 0.034 mV at ff_hot | tt, ss_cold, ss_hot, ff_hot | noise estimate of the extracted core |
| latch_memory (own row) | at most 0.05 mV | 0, under the bench's 4 uV resolution at the latch | ss_cold | schematic StrongARM and SR latch with extracted wire loads |

On the extraction the gain from the input to the latch is 13.3 to 13.8 at
ss_cold and 10.4 to 11.1 at ss_hot over the 40 samples, and the offset of the
chain ahead of the latch has a sigma of 0.064 mV at ss_cold and 0.055 mV at
ss_hot.

The delay row is also judged by signoff/dowchop_core.toml on the extracted
core: 1.61 ns at ss_cold, with zero DRC errors and an LVS match (same CI run).

A -2 mV symbol after a +50 mV one decodes without error when the pattern is
0, 1 or 2 clocks late (`make typ` on the schematic of the first cut), so the
pair resets remove the memory of a strong symbol. At 3 to 7 clocks late any
pattern fails, because the vote window no longer holds three decisions of one
symbol.

## 5. Layout

The core is drawn by layout/dowchop_core.py, which places three parts, each
drawn by a file of its own (layout/part_frontend.py, layout/part_outchop.py,
layout/part_latch.py) from the kit's Magic device generators, and joins them
with straight metal 2 wires. The next figure shows the drawn core, 149.9 x 60.0 um
(8994 um^2 of the extraction, `make layout`).

![Drawn core](doc/plots/layout.png)

The matching drawn in each part is listed in the next table.

| Part | Matching |
|---|---|
| input chopper | straight and crossed gates in mirrored columns about the axis, each drive a metal 3 lane across both halves |
| preamplifier | input pair in one row, dummy, A, B, B, A, dummy, six 11 um fingers a device; loads as two 33.25 um segments each, interleaved with dummy segments; tail and reference mirrors as unit devices side by side |
| output chopper | each sampling capacitor as two 3.5 x 3.5 um units in a common-centroid column (B, A, A, B from the axis outward, mirrored below) inside a ring of 22 dummy units; the P half drawn once and mirrored; replica of the StrongARM input pair on the A plates |
| StrongARM and SR latch | one half drawn and mirrored about the axis, tail switch on the axis with the strobe along it, SETN and RSTN mirrored up to the first isolation inverters, which sit beside the StrongARM |

Supply, ground and tail currents run in metal 1 or above with via arrays.
`make layout` prints the extracted wiring capacitance of each mirrored pair of
nets, as in the next table.

| Nets | P side (fF) | N side (fF) | Difference (fF) |
|---|---|---|---|
| preamplifier outputs POUTP/POUTN | 56.796 | 56.696 | +0.101 |
| A plates AP/AN | 31.190 | 31.196 | -0.006 |
| B plates and latch inputs BP/BN | 37.618 | 37.619 | -0.001 |
| StrongARM outputs SETN/RSTN | 11.915 | 11.655 | +0.260 |
| isolation inverter outputs SETI/RSTI | 4.395 | 4.239 | +0.156 |

By the plan's figures, the 0.26 fF on SETN is about 0.04 mV at the input and
the 0.10 fF on POUTP is a common load that chopping cancels.

The strobe couples 0.040 fF onto BP and 0.039 fF onto BN, and every
sampling, reset and share drive couples equally onto both plates of each pair
to 1 aF.

## 6. Corners, crossings and mismatch

The next table gives the figures of `make corners` on the extracted core
(run of build/corners on commit d6e785f, 6.2 minutes on 8 cores with eight
runs in parallel). The preamplifier, noise and phase-generator benches
simulate the extracted core with static switch drives or the schematic phase
generator; the latch-memory bench simulates the schematic StrongARM and SR
latch with extracted wire loads. The first twelve lines span the
specification's ranges at the tt, ss_cold and ff_hot process settings (res
and cap as in those corners), and the last six are the crossings. The ff_hot
corner already takes res and cap low, so its line at 85 C and 1.62 V and the
crossing of fast and hot at 1.62 V are one run setting and agree.

| Corner | Gain | Out CM (V) | Chopper (kOhm) | Track switch (kOhm) | Settled | Tail margin (V) | Noise (uV rms) | Chopper gap (ns) | Share to strobe (ns) | Latch memory (mV at the latch) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 13.99 | 0.996 | 2.05 | 2.72 | 0.910 | 0.357 | 40.6 | 0.47 | 0.50 | 0 |
| tt, -40 C, 1.98 V | 14.59 | 1.356 | 1.13 | 1.34 | 0.911 | 0.361 | 39.1 | 0.32 | 0.34 | 0.004 |
| tt, 85 C, 1.62 V | 11.30 | 0.954 | 2.29 | 2.53 | 0.900 | 0.373 | 56.6 | 0.55 | 0.55 | 0.004 |
| tt, 85 C, 1.98 V | 11.86 | 1.314 | 1.15 | 1.61 | 0.898 | 0.378 | 54.2 | 0.39 | 0.40 | 0.004 |
| ss, -40 C, 1.62 V (ss_cold) | 15.10 | 0.921 | 2.60 | 5.50 | 0.885 | 0.333 | 38.3 | 0.56 | 0.59 | 0 |
| ss, -40 C, 1.98 V | 15.87 | 1.281 | 1.81 | 1.81 | 0.887 | 0.338 | 37.5 | 0.38 | 0.39 | 0.004 |
| ss, 85 C, 1.62 V (ss_hot) | 12.12 | 0.875 | 2.70 | 3.19 | 0.880 | 0.349 | 53.7 | 0.65 | 0.64 | 0.004 |
| ss, 85 C, 1.98 V | 12.96 | 1.235 | 1.57 | 1.93 | 0.874 | 0.354 | 51.3 | 0.47 | 0.47 | 0.004 |
| ff, -40 C, 1.62 V | 12.61 | 1.079 | 1.71 | 1.79 | 0.933 | 0.380 | 43.5 | 0.40 | 0.43 | 0 |
| ff, -40 C, 1.98 V | 13.06 | 1.439 | 0.77 | 1.06 | 0.934 | 0.384 | 41.7 | 0.28 | 0.30 | 0.004 |
| ff, 85 C, 1.62 V | 10.20 | 1.042 | 1.98 | 2.03 | 0.923 | 0.397 | 60.8 | 0.48 | 0.48 | 0.004 |
| ff, 85 C, 1.98 V (ff_hot) | 10.56 | 1.403 | 0.88 | 1.35 | 0.923 | 0.401 | 58.4 | 0.35 | 0.36 | 0.004 |
| ss, -40 C, 1.62 V, res and cap low | 12.35 | 1.096 | 2.60 | 2.63 | 0.930 | 0.336 | 44.5 | 0.56 | 0.59 | 0 |
| ff, 85 C, 1.62 V, res and cap low | 10.20 | 1.042 | 1.98 | 2.03 | 0.923 | 0.397 | 60.8 | 0.48 | 0.48 | 0.004 |
| ss_cold, input common mode 1.0 V | 15.28 | 0.923 | 3.73 | 5.44 | 0.885 | 0.248 | 39.0 | | | |
| ss_cold, input common mode 1.2 V | 14.82 | 0.919 | 2.01 | 5.56 | 0.887 | 0.420 | 37.9 | | | |
| ff_hot, input common mode 1.0 V | 10.54 | 1.404 | 0.74 | 1.35 | 0.923 | 0.315 | 58.0 | | | |
| ff_hot, input common mode 1.2 V | 10.56 | 1.401 | 1.10 | 1.35 | 0.923 | 0.488 | 58.9 | | | |

The decode bench decodes the 12-symbol pattern with no error at each of the
six crossings. The gain row (12 at ss, 1.62 V, -40 C) is met there (15.10)
and at every crossing of that corner, also with res and cap low (12.35). The
gain is below 12 at 85 C at ff, where the specification sets no limit, and it
costs no decode there. Three budgets of the plan are missed by small amounts,
and the rows they serve are met: the track switch at ss_cold (5.50 kOhm
against 5 kOhm, 5.56 kOhm at an input common mode of 1.2 V), the
preamplifier output common mode at ss_cold and ss_hot (0.92 and 0.88 V
against 0.95 V), and the chopper's break-before-make gap at ff, 1.98 V,
-40 C (0.28 ns against 0.3 ns, with no overlap). The sampling network settles
to 0.87 to 0.93 of its final value in the track window, against 0.92 to 0.97
on the schematic before the extraction, and the gain figure includes this.
The latch-memory figure is at the 4 uV resolution of its bisection
everywhere.

`make mc` runs the test-mode bench on the 40 fixed-seed samples of the offset
row at ss_cold and ss_hot, and the latch-memory bench on the StrongARM alone
at ss_hot. The next table gives the residual offset of each sample by chopped
bisection and the raw offset of phase 0, half the difference of the two
frozen thresholds (extracted core, run of build/mc on commit d6e785f, 20.9
minutes on 8 cores with eight runs in parallel).

| Corner | Residual mean (mV) | Residual sigma (mV) | Worst (mV) | Within 1 mV | Within 0.3 mV | Raw offset sigma (mV) | Worst raw (mV) |
|---|---|---|---|---|---|---|---|
| ss_cold | 0.046 | 0.153 | 0.425 | 40 of 40 | 37 of 40 | 0.818 | -1.75 |
| ss_hot | 0.070 | 0.174 | 0.525 | 40 of 40 | 37 of 40 | 0.845 | -1.80 |

The test-mode readout of these 80 samples differs from the residual by at
most 0.159 mV (at ss_cold, sample 34), under the testmode row's 0.3 mV.

The StrongARM alone has an offset sigma of 2.04 mV at ss_hot over the same
40 samples (-3.51 to 4.38 mV), under the plan's 2.5 mV budget for R7. Over the
gain to the latch it is most of the residual sigma.

The stretch row (0.3 mV in 38 of 40) is missed on the extracted core (section
4, and 37 of 40 by bisection in the table above). The residual sigma needed is
about 0.15 mV, and on the extraction the StrongARM's 2.04 mV over a gain to
the latch of 10.4 to 11.1 at ss_hot gives about 0.19 mV before the chain
ahead of the latch. One attempt with a StrongARM of twice the area did not
move ss_hot and was not kept (dowchop design faults, section 11).

## 7. Test mode

With TEST high both choppers stay in the state PHASE and both pairs sample
with that polarity, so the decision threshold is the residual offset plus or
minus the raw offset of the preamplifier. A tester reads the residual offset
as follows.

1. Hold TEST high and PHASE low, and wait four decisions (eight clocks) for
   the sequencer's synchronisers and the held samples.
2. Bisect the input over +/-8 mV in nine steps. At each step, set the input,
   discard the next two decisions on DEC, then take the majority of at least
   101 decisions.
3. Set PHASE high, wait four decisions and bisect again.
4. The residual offset is the mean of the two thresholds, and the raw offset
   of phase 0 is half their difference.

The majority is needed because each decision carries the slicer's noise,
which ngspice leaves out of a transient. With the noise estimate of the
extracted core at each corner (39 to 59 uV rms from 1 kHz), the tester model
(dowchop/tester.py) gives a worst readout error over 2000 trials of 0.034 mV
with 101 decisions a step against 0.153 mV with one (noise bench of the CI
run, ff_hot). At the
plan's noise budget of 200 uV rms, one decision a step gives 0.37 mV and 101
give 0.059 mV (`python3 -m dowchop.tester 200`). The project's row
tester_readout holds this figure under the testmode limit at every corner.
The bench itself is noiseless and takes one decision a step. To save
simulated time it bisects +/-4 mV in eight steps in each frozen phase, more
than four times the raw-offset sigma of section 6, and +/-0.8 mV in five steps with
chopping, and it skips one decision after each step and three after a change
of TEST or PHASE, which is what its known timing needs. A threshold outside a
window fails the run.

## 8. Building and checking

The checks need the `signoff` command, which judges the project and is not
part of it, along with ngspice 45, Verilator, Icarus Verilog, Yosys with
read_slang, Magic, Netgen, Python 3.11 with gdstk and the sky130A kit under
$PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While
parts are missing the last line is SIGNOFF OPEN, and signoff/pending lists
every open item with its reason and best figure.

The test command is

    make check

which installs the Python package, builds the d_cosim library, the
synthesized sequencer and the core's GDS, writes the device tables, runs
pytest and the logic benches, prints signoff/pending and runs `signoff run` on
signoff/dowchop_core.toml (DRC, LVS, extraction, the extracted delay row and
the layout fault) and on signoff/dowchop.toml (every row of the
specification). .ci/run calls it.

The other targets are listed in the next table.

| Target | Does |
|---|---|
| `make tables` | gm/ID, switch and gate-delay tables of the kit devices at the locked corners, under build/tables |
| `make typ` | decode at tt, and a +50 mV symbol before a -2 mV one at each alignment of 0 to 7 clocks |
| `make corners` | preamplifier, phase generator, noise and latch-memory benches over the ranges, and decode at the crossings (section 6) |
| `make mc` | residual and raw offsets of the 40 samples at ss_cold and ss_hot by bisection, and the StrongARM alone (section 6) |
| `make layout` | the core's GDS, its sign-off, the mirrored-pair table, the layout plot and every row on the extraction |
| `make testmode SEED=7` | the test-mode bisection of two mismatch samples of the draw SEED (seeds 70001 and 70002 for SEED=7) |
| `make logic` | the sequencer testbench (vote window, tie, test mode, alignments) and the reset test |
| `make stimulus` | regenerates the committed stimulus files in benches/ |
| `make model`, `make datasheet` | not built yet; each exits 1 and is listed in signoff/pending |

Each ngspice run uses one thread, and `signoff` runs mismatch samples and
corners in parallel. The benches take a largest step of 400 ps. Against
100 ps it moved the held latch input of two offset samples at ss_hot by less
than 0.2 uV and the delay at ss_cold by 0.008 ns, and it ran about 1.5 times
faster. The run-minutes of each bench in the CI run are given in the next
table.

| Bench | Runs | Simulated a run | Run-minutes | Longest run (s) |
|---|---|---|---|---|
| offset | 80 | 0.385 us | 19.7 | 18 |
| testmode | 10 | 2.94 us | 17.3 | 109 |
| decode | 4 | 3.2 us | 8.3 | 128 |
| supply | 1 | 1.1 us | 1.9 | 114 |
| delay (both configurations) | 2 | 0.51 us | 0.8 | 22 |
| noise, preamp, latch_memory | 6 | | 0.5 | 11 |
| faults (latch buffers, strobe via) | 2 | | 0.2 | 10 |

The whole `.ci/run` on a clean clone of commit 195f1f9, with an empty HOME,
took 8.2 minutes of wall time and 49 minutes of CPU on 8 cores, builds,
tables and tests included. Its last lines were SIGNOFF PASS for
signoff/dowchop_core.toml and SIGNOFF OPEN for signoff/dowchop.toml, which
gave the figures above. `make corners` takes about 6 minutes and `make mc`
about 21 minutes on 8 cores (section 6).
