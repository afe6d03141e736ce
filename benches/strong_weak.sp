* ============================================================================
* strong_weak.sp   weak symbols after strong ones, input late by shift clocks
* ============================================================================

.param vcm=1.1 shift=0
.include $ROOT/spice/dowchop_slicer.spice
.include $ROOT/benches/dowchop_seq_cosim.spice
.include $ROOT/benches/slicer_fixture.spice
.include $ROOT/benches/strong_weak_stimulus.spice

* input in volts
EDIFF DIFF 0 PAT 0 1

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

* ends after the vote of symbol 5 (1.67 us) and before the next (1.88 us)
tran 20p 1.75u 0 400p
write strong_weak.raw v(sym) v(sym_valid) v(dec) v(clk) v(vddd)
.endc
