* ============================================================================
* input_current.sp   input current at the sample instant, far from threshold
* ============================================================================

.param vcm=1.1
.include $ROOT/spice/dowchop_slicer.spice
.include $ROOT/benches/dowchop_seq_cosim.spice
.include $ROOT/benches/slicer_fixture.spice
.include $ROOT/benches/input_current_stimulus.spice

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
save v(inps) v(inp) v(inns) v(inn)
tran 20p 0.61u 0 400p
write input_current.raw v(inps) v(inp) v(inns) v(inn)
.endc
