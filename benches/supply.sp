* ============================================================================
* supply.sp   supply current with the sequencer as kit cells
* ============================================================================
* Needs build/synth/dowchop_seq_gates.spice (make synth).

.param vcm=1.1 amp=2m
.include $ROOT/spice/dowchop_slicer.spice
.include $ROOT/build/synth/dowchop_seq_gates.spice
.include $ROOT/benches/slicer_fixture.spice
.include $ROOT/benches/decode_stimulus.spice

* input
EDIFF DIFF 0 PAT 0 {amp}

* test pins held low
VTEST TESTS  0 0
RTEST TESTS  TEST 1k
VPHS  PHASES 0 0
RPHS  PHASES PHASE 1k

* slicer
XDUT INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_slicer
XSEQ CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA POLB SYM SYM_VALID VDDD 0
+    dowchop_seq_gates

.control
save vdd#branch vddd#branch v(sym_valid)
tran 20p 1.1u 0 400p

* symbols 1 to 3, each window edge 2 ns before a rising clock edge
meas tran analog_a  avg i(vdd)  from=346.8n to=1096.8n
meas tran digital_a avg i(vddd) from=346.8n to=1096.8n
let analog_ua  = -1e6 * analog_a
let digital_ua = -1e6 * digital_a
let current_ua = analog_ua + digital_ua

* SYM_VALID pulses over the run, 3 when the sequencer works (edges 12, 20, 28)
let valid_high = v(sym_valid) gt 0.9
let points     = length(valid_high)
let valid_step = valid_high[1,points-1] - valid_high[0,points-2]
let symbols    = mean(valid_step gt 0.5) * (points - 1)

echo "current_ua = $&current_ua"
echo "analog_ua = $&analog_ua"
echo "digital_ua = $&digital_ua"
echo "symbols = $&symbols"
.endc
