* ============================================================================
* delay.sp   strobe to DEC at 10 mV input, both polarities
* ============================================================================

.param vcm=1.1
.include $ROOT/spice/dowchop_slicer.spice
.include $ROOT/benches/dowchop_seq_cosim.spice
.include $ROOT/benches/slicer_fixture.spice
.include $ROOT/benches/delay_stimulus.spice

* input in volts
EDIFF DIFF 0 PAT 0 1

* test pins held low
VTEST TESTS  0 0
RTEST TESTS  TEST 1k
VPHS  PHASES 0 0
RPHS  PHASES PHASE 1k

* slicer
XDUT INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_slicer
XSEQ CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA POLB SYM SYM_VALID VDDD 0
+    dowchop_seq_cosim

.control
save v(dec) v(vdd) v(xdut.xlane.stb)
tran 20p 0.51u 0 400p

* under one name on the schematic and the flat extraction
let stb = v(xdut.xlane.stb)
write delay.raw v(dec) v(vdd) stb
.endc
