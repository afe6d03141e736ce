* ============================================================================
* testmode.sp   tester bisection in both frozen phases and chopping
* ============================================================================

.param vcm=1.1
.csparam vddc={vdd}
.include $ROOT/spice/dowchop_core.spice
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
XDUT INP INN IREF CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_core
XSEQ CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA POLB SYM SYM_VALID VDDD 0
+    dowchop_seq_cosim

* ----------------------------------------------------------------------------
* bisection
* ----------------------------------------------------------------------------
* Each step reads one decision, changes the input at once and skips the next
* two decisions: the first holds a sample taken across the change. A change
* of TEST or PHASE passes the sequencer's two synchronising flops, so it
* skips two decisions more. Nine steps span +/-8 mV in each frozen phase and
* seven span +/-3.2 mV with chopping, for 0.05 mV or finer.

.control
save v(dec)
echo "* test-mode bisection steps" > testmode_steps.txt
set phasename = 0

let period = 31.25n
let first  = 5.05n
let slot   = 4
let step   = 0
let low    = -8m
let high   = 8m
let input  = 0
let stop_at = first + (2 * slot + 6) * period - 1n
stop when time > $&stop_at
tran 20p 6u 0 100p

while step lt 25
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
  let skip = 3

  * next mode: TEST high with PHASE high, then chopping
  if step eq 9
    set phasename = 1
    let low = -8m
    let high = 8m
    alter vphs dc = $&vddc
    let skip = 5
  end
  if step eq 18
    set phasename = chop
    let low = -3.2m
    let high = 3.2m
    alter vtest dc = 0
    alter vphs dc = 0
    let skip = 5
  end

  let input = (low + high) / 2
  alter vstep dc = $&input
  let slot = slot + skip
  let stop_at = first + (2 * slot + 6) * period - 1n
  if step lt 25
    stop when time > $&stop_at
    resume
  end
end
.endc
