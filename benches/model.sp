* ============================================================================
* model.sp   block runs and chopped bisection for the model
* ============================================================================
* Included by dowchop.model_bench after the corner header, the extracted
* slicer, the kit cells and the sequencer.

.param vcm=1.1
.csparam vddc={vdd}

* ----------------------------------------------------------------------------
* fixture
* ----------------------------------------------------------------------------

VDD   VDD   0 {vdd}
VDDD  VDDD  0 {vdd}
VREF  VREFS 0 {vdd}
IREF  VREFS IREF 10u

* clock at 5.05 ns + k * 31.25 ns, held low while RUN is low
VCLKP CLKP  0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
VRUN  RUN   0 DC {vdd}
BCLK  CLKS  0 V = v(CLKP) * v(RUN) / {vdd}
RCLK  CLKS  CLK 1k

VEN   ENS   0 DC {vdd}
REN   ENS   EN 1k

VRST  RSTS  0 PWL(0 0 12n 0 12.1n {vdd})
RRST  RSTS  RST_N 1k

* input step, shaped to a 100 ps edge
VSTEP STEP  0 DC 3m
RSTEP STEP  DIFF 100
CSTEP DIFF  0 1p
VCM   CM    0 {vcm}
EINP  INPS  CM DIFF 0 0.5
EINN  INNS  CM DIFF 0 -0.5
RINP  INPS  INP 1k
RINN  INNS  INN 1k

* test pins, TEST high and PHASE low from the start
VTEST TESTS  0 DC {vdd}
RTEST TESTS  TEST 1k
VPHS  PHASES 0 DC 0
RPHS  PHASES PHASE 1k

* DEC load: the receiver's capture flop on a supply of its own, and 10 fF of wire
VLOAD VLOAD 0 {vdd}
XLOAD CLK DEC 0 0 VLOAD VLOAD QLOAD sky130_fd_sc_hd__dfxtp_1
CWDEC DEC 0 10f

* slicer and sequencer
XDUT INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_slicer
XSEQ CLK RST_N TEST PHASE DEC REQA REQB REQS CHOPR POLA POLB SYM SYM_VALID VDDD 0
+    dowchop_seq_cosim

* ----------------------------------------------------------------------------
* schedule
* ----------------------------------------------------------------------------
* Sequencer edge k is the clock edge k before the first pause, k + 2 between
* the pauses and k + 4 after them. Slot s of the sequencer tracks pair A
* after its edge 2s + 3 and has its decision on DEC before edge 2s + 6.
*
* 1. Static phase 0: the clock stops low after edge 7, with pair A tracking
*    straight, for two periods. The input is +3 mV, then -3 mV.
* 2. Frozen phase 0: six bisection steps over +/-1.6 mV about the
*    preamplifier's own offset, one decision a step (slots 3 to 13), the
*    next one skipped.
* 3. Static phase 1: TEST falls, and the clock stops low after sequencer
*    edge 34, where pair B tracks crossed in the chopped mode.
* 4. Chopped: six steps over +/-1.6 mV (slots 16 to 26).

.control
set num_threads=1
save v(dec) v(clk) v(xdut.xlane_xcore_poutp) v(xdut.xlane_xcore_poutn)
+    v(xdut.xlane_xcore_xout_ap) v(xdut.xlane_xcore_xout_an) v(xdut.xlane_xcore_bp) v(xdut.xlane_xcore_bn)
echo "* model bench bisection steps" > model_steps.txt

let period = 31.25n
let half   = period / 2
let first  = 5.05n
let window = 1.6m
let steps  = 6

* static phase 0
let fall7 = first + 7 * period + half
let at = fall7 + 2n
stop when time > $&at
tran 20p 2u 0 400p
delete all
alter vrun dc = 0

let at = fall7 + 40n
stop when time > $&at
resume
delete all
let last = length(v(dec)) - 1
let plus0 = v(xdut.xlane_xcore_poutp)[last] - v(xdut.xlane_xcore_poutn)[last]
alter vstep dc = -3m

let edge10 = first + 10 * period
let at = edge10 - 12n
stop when time > $&at
resume
delete all
alter vrun dc = $&vddc

let at = edge10 - 0.5n
stop when time > $&at
resume
delete all
let last = length(v(dec)) - 1
let minus0 = v(xdut.xlane_xcore_poutp)[last] - v(xdut.xlane_xcore_poutn)[last]
let gain0  = (plus0 - minus0) / 6m
let center = -(plus0 + minus0) / (2 * gain0)
let center_mv = center * 1e3
echo "center_mv = $&center_mv" >> model_steps.txt

let low   = center - window
let high  = center + window
let input = center
let at = edge10 + 1n
stop when time > $&at
resume
delete all
alter vstep dc = $&input

* frozen phase 0, then chopped; sequencer edge 2s + 6 is clock edge
* 2s + 8 between the pauses and 2s + 10 after them
let slot = 3
let step = 0
set phasename = 0
while step lt 2 * steps
  let at = first + (2 * slot + 8) * period - 1n
  if step ge steps
    let at = at + 2 * period
  end
  stop when time > $&at
  resume
  delete all
  let last = length(v(dec)) - 1
  let decided = v(dec)[last] gt vddc / 2
  let input_mv = input * 1e3
  echo "bisect phase=$phasename input_mv=$&input_mv dec=$&decided" >> model_steps.txt
  if decided
    let high = input
  else
    let low = input
  end
  let step = step + 1
  let slot = slot + 2
  let input = (low + high) / 2

  * static phase 1 in the chopped mode
  if step eq steps
    alter vtest dc = 0
    alter vstep dc = 3m

    let fall36 = first + 36 * period + half
    let at = fall36 + 2n
    stop when time > $&at
    resume
    delete all
    alter vrun dc = 0

    let at = fall36 + 40n
    stop when time > $&at
    resume
    delete all
    alter vstep dc = -3m

    let edge39 = first + 39 * period
    let at = edge39 - 12n
    stop when time > $&at
    resume
    delete all
    alter vrun dc = $&vddc

    let at = edge39 + 1n
    stop when time > $&at
    resume
    delete all

    set phasename = chop
    let slot  = 16
    let low   = -window
    let high  = window
    let input = 0
  end
  alter vstep dc = $&input
end

write model.raw
.endc
