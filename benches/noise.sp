* ============================================================================
* noise.sp   input-referred noise of one sample, a .noise estimate
* ============================================================================

.param vcm=1.1
.include $ROOT/spice/dowchop_slicer.spice

* supplies and reference
VDD   VDD   0 {vdd}
VREF  VREFS 0 {vdd}
IREF  VREFS IREF 10u

* input through the 1 kOhm source resistors, INP - INN = V(DIFF)
VDIFF DIFF  0 DC 0 AC 1
VCM   CM    0 {vcm}
EINP  INPS  CM DIFF 0 0.5
EINN  INNS  CM DIFF 0 -0.5
RINP  INPS  INP 1k
RINN  INNS  INN 1k

* ----------------------------------------------------------------------------
* phase generator held in h3
* ----------------------------------------------------------------------------
* CLK low and REQB high: pair B tracks straight (POLB low) onto the StrongARM
* inputs, pair A holds, the share is open and the StrongARM is in reset. The
* chop latch is closed, so its state (straight) is set by nodeset.

VHI   HIS   0 {vdd}
VLO   LOS   0 0
RHI   HIS   HI 1k
RLO   LOS   LO 1k

XDUT INP INN IREF HI LO LO HI LO LO LO LO DEC VDD 0 dowchop_slicer
.nodeset v(xdut.xlane.xphase.ln)=0 v(xdut.xlane.xphase.lq)=0 v(xdut.xlane.xphase.lqb)={vdd}

.control
set num_threads=1

* gain at low frequency
ac lin 1 1k 1k
let gain = mag(v(xdut.xlane.xcore.bp) - v(xdut.xlane.xcore.bn))
print gain

* Output noise at the B plates, up to 10 GHz, well past the switch and
* capacitor pole, so the total includes the sampled kT/C. Chopping subtracts
* the preamplifier noise of two samples 31.25 ns apart, which passes only
* sin^2(pi f T) of its power, under 1% below 1 MHz. The row takes 1 MHz as the
* lower bound; the 1 kHz figure keeps the whole 1/f band as a bound.
noise v(xdut.xlane.xcore.bp,xdut.xlane.xcore.bn) VDIFF dec 20 1k 10G 1
setplot noise2
let out_1khz = onoise_total
let source_1khz = sqrt(onoise_total_rinp^2 + onoise_total_rinn^2)
write noise_sources.raw

noise v(xdut.xlane.xcore.bp,xdut.xlane.xcore.bn) VDIFF dec 20 1meg 10G 1
setplot noise4
let out_1mhz = onoise_total
let source_1mhz = sqrt(onoise_total_rinp^2 + onoise_total_rinn^2)

* Two samples of opposite polarity are averaged in the share, so the rms
* falls by sqrt(2).
let input_uv = out_1mhz/ac1.gain/sqrt(2)*1e6
let input_1khz_uv = noise2.out_1khz/ac1.gain/sqrt(2)*1e6
let preamp_uv = sqrt(out_1mhz^2 - source_1mhz^2)/ac1.gain/sqrt(2)*1e6
print input_uv input_1khz_uv preamp_uv

* The tester model reads the 1 kHz figure, which keeps the 1/f band. The
* post script refers the resistor-body noise to the input with the gain.
let ac_gain = ac1.gain
echo "input_1khz_uv = $&input_1khz_uv" > noise_figures.txt
echo "gain = $&ac_gain" >> noise_figures.txt
.endc

.end
