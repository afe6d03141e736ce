* ============================================================================
* latch_memory.sp   latch threshold just after a 0 and after a 1
* ============================================================================

.param vcml=0.93
.csparam vddc={vdd}
.include $ROOT/spice/dowchop_strongarm.spice
.include $ROOT/spice/dowchop_srlatch.spice

* supplies
VDD   VDD   0 {vdd}
VLOAD VLOAD 0 {vdd}

* strobe at 32 MHz, high in the low half of the clock, rising at 10 ns + k * T
VSTB  STBS  0 PULSE(0 {vdd} 10n 100p 100p 15.525n 31.25n)
RSTB  STBS  STB 1k
VCLK  CLKS  0 PULSE(0 {vdd} 25.7n 100p 100p 15.525n 31.25n)

* Latch input, BP - BN = V(DIFF) about the preamplifier's output common mode
* at ss cold, held on the C_B plates through a closed track switch
VDIFF DIFF  0 DC 0
VCML  CML   0 {vcml}
EBP   BPS   CML DIFF 0 0.5
EBN   BNS   CML DIFF 0 -0.5
RBP   BPS   BP 2k
RBN   BNS   BN 2k
CBP   BP    0 54f
CBN   BN    0 54f

* latches and the DEC load flop
XLATCH BP BN STB SETN RSTN VDD 0 dowchop_strongarm
XSR    SETN RSTN DEC VDD 0 dowchop_srlatch

* wire loads of the outputs, as extracted from the drawn core
CWSET  SETN 0 12f
CWRST  RSTN 0 12f
XLOAD  CLKS DEC 0 0 VLOAD VLOAD QLOAD sky130_fd_sc_hd__dfxtp_1
CWDEC  DEC  0 10f

* ----------------------------------------------------------------------------
* two bisections, interleaved
* ----------------------------------------------------------------------------
* Strobes repeat in fours: a forced 0 at -40 mV, the threshold search after a
* 0, a forced 1 at +40 mV, the search after a 1. DEC is read 12 ns after each
* strobe rises and the input for the next strobe is set then. Thirteen steps
* over +/-16 mV (six sigma of the StrongARM's offset) resolve 4 uV at the
* latch input, and a search that never leaves a window edge prints no figure.
* The difference is referred to the preamplifier input through 12, the gain
* row's limit, which is below the gain to the latch at ss cold.

.control
save v(dec)
let period = 31.25n
let first  = 10.05n
let strobe = 0
let step   = 0
let low0   = -16m
let high0  = 16m
let low1   = -16m
let high1  = 16m
alter vdiff dc = -40m
let stop_at = first + strobe * period + 12n
stop when time > $&stop_at
tran 10p 1.7u 0 50p

while step lt 13
  delete all
  let last = length(v(dec)) - 1
  let decided = v(dec)[last] gt vddc / 2
  let phase = strobe - 4 * floor(strobe / 4)
  if phase eq 1
    if decided
      let high0 = (low0 + high0) / 2
    else
      let low0 = (low0 + high0) / 2
    end
  end
  if phase eq 3
    if decided
      let high1 = (low1 + high1) / 2
    else
      let low1 = (low1 + high1) / 2
    end
    let step = step + 1
  end

  * input for the next strobe
  let strobe = strobe + 1
  let next = strobe - 4 * floor(strobe / 4)
  if next eq 0
    let input = -40m
  end
  if next eq 1
    let input = (low0 + high0) / 2
  end
  if next eq 2
    let input = 40m
  end
  if next eq 3
    let input = (low1 + high1) / 2
  end
  alter vdiff dc = $&input
  let stop_at = first + strobe * period + 12n
  if step lt 13
    stop when time > $&stop_at
    resume
  end
end

let edges = (low0 eq -16m) + (high0 eq 16m) + (low1 eq -16m) + (high1 eq 16m)
if edges gt 0
  echo "Error: a threshold lies outside the +/-16 mV window"
else
  let after_0_mv = (low0 + high0) / 2 * 1e3
  let after_1_mv = (low1 + high1) / 2 * 1e3
  let latch_offset_mv = (after_0_mv + after_1_mv) / 2
  let shift_mv = abs(after_0_mv - after_1_mv)
  let input_shift_mv = shift_mv / 12
  echo "after_0_mv = $&after_0_mv"
  echo "after_1_mv = $&after_1_mv"
  echo "latch_offset_mv = $&latch_offset_mv"
  echo "shift_mv = $&shift_mv"
  echo "input_shift_mv = $&input_shift_mv"
end
.endc

.end
