* ============================================================================
* testmode.sp   tester bisection in both frozen phases and chopping
* ============================================================================

.param vcm=1.1
.csparam vddc={vdd}
.include $ROOT/spice/dowchop_slicer.spice
.include $ROOT/benches/dowchop_seq_cosim.spice
.include $ROOT/benches/slicer_fixture.spice

* input step, shaped to a 100 ps edge
VSTEP STEP 0 DC 0
RSTEP STEP DIFF 100
CSTEP DIFF 0 1p

* test pins, TEST high from the start
VTEST TESTS  0 DC {vdd}
RTEST TESTS  TEST 1k
VPHS  PHASES 0 DC 0
RPHS  PHASES PHASE 1k

* slicer
XDUT INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_slicer
XSEQ CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA POLB SYM SYM_VALID VDDD 0
+    dowchop_seq_cosim

* ----------------------------------------------------------------------------
* bisection
* ----------------------------------------------------------------------------
* Each step reads one decision, changes the input at once and skips the next
* decision, whose pair A sampled the old input. A change of TEST or PHASE
* passes the sequencer's two synchronising flops and the registered phase
* requests, so the first decision after it that samples only the new state
* is three slots later. Both frozen phases bisect +/-4 mV in eight steps
* (four sigma of the raw offset at tt) and the chopped mode +/-0.8 mV in
* five, each to 0.05 mV or finer. A threshold outside its window leaves one
* bracket edge unmoved, and the readout refuses it.

.control
save v(dec)
echo "* test-mode bisection steps" > testmode_steps.txt
set phasename = 0

let period = 31.25n
let first  = 5.05n
let slot   = 2
let step   = 0
let low    = -4m
let high   = 4m
let input  = 0
let stop_at = first + (2 * slot + 6) * period - 1n
stop when time > $&stop_at
tran 20p 3u 0 400p

while step lt 21
  delete all
  let last = length(v(dec)) - 1
  let decided = v(dec)[last] gt vddc / 2
  let input_mv = input * 1e3
  echo "bisect phase=$phasename input_mv=$&input_mv dec=$&decided" >> testmode_steps.txt
  if decided
    let high = input
  else
    let low = input
  end
  let step = step + 1
  let skip = 2

  * next mode: TEST high with PHASE high, then chopping
  if step eq 8
    set phasename = 1
    let low = -4m
    let high = 4m
    alter vphs dc = $&vddc
    let skip = 3
  end
  if step eq 16
    set phasename = chop
    let low = -0.8m
    let high = 0.8m
    alter vtest dc = 0
    alter vphs dc = 0
    let skip = 3
  end

  let input = (low + high) / 2
  alter vstep dc = $&input
  let slot = slot + skip
  let stop_at = first + (2 * slot + 6) * period - 1n
  if step lt 21
    stop when time > $&stop_at
    resume
  end
end
.endc
