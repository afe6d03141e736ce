* ============================================================================
* decode.sp   whole slicer decodes a 12-symbol pattern at +/-2 mV
* ============================================================================

.param vcm=1.1 amp=2m
.include $ROOT/spice/dowchop_slicer.spice
.include $ROOT/benches/dowchop_seq_cosim.spice
.include $ROOT/benches/slicer_fixture.spice
.include $ROOT/benches/decode_stimulus.spice

* input
EDIFF DIFF 0 PAT 0 {amp}

* test pins held low
VTEST TESTS 0 0
RTEST TESTS TEST 1k
VPHS  PHASES 0 0
RPHS  PHASES PHASE 1k

* slicer
XDUT INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_slicer
XSEQ CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA POLB SYM SYM_VALID VDDD 0
+    dowchop_seq_cosim

.control
save v(sym) v(sym_valid) v(dec) v(clk) v(vddd) v(inp) v(inn)
tran 20p 3.2u 0 400p
write decode.raw v(sym) v(sym_valid) v(dec) v(clk) v(vddd)
.endc
