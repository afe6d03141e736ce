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

The design is a first cut on the schematic. Every binding row of the
specification is met at its corners on transistors, except those whose parts
are not built yet (section 6).

## 1. Blocks

The IP consists of six analog leaf blocks, two parent netlists and the
sequencer, as listed in the next table. The core is the drawn cell, and the
slicer adds the phase generator and the estimated loads of the phase wires.

| Block | File | Contents |
|---|---|---|
| input chopper | spice/dowchop_inchop.spice | four lvt transmission gates, straight and crossed |
| preamplifier | spice/dowchop_preamp.spice | nfet_01v8_lvt pair (ABBA), res_high_po loads, self-cascode tail mirror 1:4 from IREF |
| output chopper | spice/dowchop_outchop.spice | polarity-selecting track switches, pair resets, share switches, four 5 x 5 um MIM capacitors, latch-load replica on C_A |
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
decoder tolerates a pattern up to two clocks later than that (doc/design_review.rst,
section 2). SYM and SYM_VALID for symbol n appear on rising edge 12 + 8n, 8.75
clocks (273 ns) after the symbol starts. A tie of two against two keeps the
previous SYM.

## 4. Results

The next table gives each binding row of the specification with its figure on
the schematic. Each figure comes from the `signoff sim` run named beside it,
on the configuration signoff/dowchop.toml, with the isolated SR latch of
doc/failures.rst, entry 8.

| Row | Limit | Figure | Corners | Run |
|---|---|---|---|---|
| decode_typ, decode | 0 errors | 0 errors in 12 symbols | tt, ss_cold, ss_hot, ff_hot | `decode --corner C`, one run a corner |
| delay | 3 ns | 0.91 ns | ss_cold | `delay --corner ss_cold` |
| offset | 38 of 40 within 1 mV | 40 of 40 at ss_hot and at ss_cold | ss_cold, ss_hot | `offset --corner C`, 40 samples |
| offset_stretch (printed, gates nothing) | 38 of 40 within 0.3 mV | 37 of 40 at ss_hot (missed), 39 of 40 at ss_cold | ss_cold, ss_hot | same runs |
| noise | 300 uV rms | 70 uV rms (ff_hot, the worst) | all four | `make corners` |
| supply | 100 uA | 70.7 uA (59.8 analog, 10.8 sequencer) | tt | `supply --corner tt` |
| testmode | 0.3 mV | 0.069 mV worst of 10 samples | tt | `testmode --corner tt`, 10 samples |
| gain | 12 | 14.94 | ss_cold | `make corners` |
| logic_reset | 0 unknown outputs | 0 | tt | `reset` |

Further figures of `make corners` are listed in the next table.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| preamplifier gain | 12.69 | 14.94 | 12.03 | 10.42 |
| preamplifier output common mode (V) | 1.17 | 0.93 | 0.89 | 1.41 |
| chopper switch (kOhm) | 2.05 | 2.60 | 2.70 | 0.88 |
| track switch (kOhm) | 1.93 | 5.16 | 3.29 | 1.35 |
| settled fraction of the track window | 0.942 | 0.925 | 0.920 | 0.961 |
| input-referred noise from 1 MHz (uV rms) | 57.6 | 44.6 | 62.5 | 70.1 |
| chopper break-before-make gap (ns) | 0.43 | 0.56 | 0.65 | 0.35 |
| share off to strobe (ns) | 0.43 | 0.59 | 0.64 | 0.36 |

Two budgets of the plan are missed by small amounts at ss_cold: the track
switch is 5.16 kOhm against 5 kOhm, and the preamplifier output common mode is
0.93 V against 0.95 V (0.89 V at ss_hot). Both are covered by the rows they
serve, which are met.

A -2 mV symbol after a +50 mV one decodes without error when the pattern is
0, 1 or 2 clocks late (`make typ`), so the pair resets remove the memory of a
strong symbol. At 3 to 7 clocks late any pattern fails, because the vote
window no longer holds three decisions of one symbol.

## 5. Test mode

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
which ngspice leaves out of a transient. With the noise estimate of each
corner (45 to 71 uV rms from 1 kHz), the tester model (dowchop/tester.py)
gives a worst readout error over 2000 trials of 0.034 mV with 101 decisions
a step against 0.153 mV with one (`make corners`, ss_hot and ff_hot). At the
plan's noise budget of 200 uV rms, one decision a step gives 0.37 mV and 101
give 0.059 mV (`python3 -m dowchop.tester 200`). The project's row
tester_readout holds this figure under the testmode limit at every corner.
The bench itself is noiseless and takes one decision a step.

## 6. Building and checking

The checks need the `signoff` command, which judges the project and is not
part of it, along with ngspice 45, Verilator, Icarus Verilog, Yosys with
read_slang, Python 3.11 and the sky130A kit under $PDK_ROOT. Only a run of
`signoff run signoff/dowchop.toml` whose last line is SIGNOFF PASS is signed
off. While parts are missing the last line is SIGNOFF OPEN, and
signoff/pending lists every open item with its reason and best figure.

The test command is

    make check

which installs the Python package, builds the d_cosim library and the
synthesized sequencer, writes the device tables, runs pytest and the logic
benches, prints signoff/pending and runs `signoff run`. .ci/run calls it.

The other targets are listed in the next table.

| Target | Does |
|---|---|
| `make tables` | gm/ID, switch and gate-delay tables of the kit devices at the locked corners, under build/tables |
| `make typ` | decode at tt, and a +50 mV symbol before a -2 mV one at each alignment of 0 to 7 clocks |
| `make corners` | preamplifier, phase generator and noise benches at every corner |
| `make testmode SEED=7` | the test-mode bisection of two mismatch samples of the draw SEED (seeds 70001 and 70002 for SEED=7) |
| `make logic` | the sequencer testbench (vote window, tie, test mode, alignments) and the reset test |
| `make stimulus` | regenerates the committed stimulus files in benches/ |
| `make mc`, `make layout`, `make model`, `make datasheet` | not built yet; each exits 1 and is listed in signoff/pending |

Each ngspice run uses one thread, and `signoff` runs mismatch samples and
corners in parallel. A transient of the core with the sequencer costs about
34 s of CPU for each simulated microsecond. The longest single runs are a
test-mode sample (6 us, about 3.5 minutes) and a decode run (3.2 us, about
2 minutes). A whole `signoff run` on 8 cores took 14 minutes of wall time and
95 minutes of CPU, and gave the figures of section 4.
