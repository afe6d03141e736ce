* ============================================================================
* noise.sp   input-referred noise of one sample, a .noise estimate
* ============================================================================

.param vcm=1.1
.include $ROOT/spice/dowchop_inchop.spice
.include $ROOT/spice/dowchop_preamp.spice
.include $ROOT/spice/dowchop_outchop.spice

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

* gate drive at the rails
VGHI  GHIS  0 {vdd}
VGLO  GLOS  0 0
RGHI  GHIS  GHI 1k
RGLO  GLOS  GLO 1k

* input chopper straight, pair A closed onto its capacitors, all else open
XCHOP INP INN PINP PINN GHI GLO GLO GHI VDD 0 dowchop_inchop
XPRE  PINP PINN POUTP POUTN IREF VDD 0 dowchop_preamp
XOUT  POUTP POUTN BP BN GHI GLO GLO GHI GLO GHI GLO GHI GLO GHI GLO GHI GLO GHI
+     VDD 0 dowchop_outchop

* wire estimates of the core
CWPI1 PINP  0 5f
CWPI2 PINN  0 5f
CWPO1 POUTP 0 10f
CWPO2 POUTN 0 10f
CWB1  BP    0 4f
CWB2  BN    0 4f

.control
set num_threads=1

* gain at low frequency
ac lin 1 1k 1k
let gain = mag(v(xout.ap) - v(xout.an))
print gain

* Output noise at the A plates, up to 10 GHz, well past the switch and
* capacitor pole, so the total includes the sampled kT/C. Chopping subtracts
* the preamplifier noise of two samples 31.25 ns apart, which passes only
* sin^2(pi f T) of its power, under 1% below 1 MHz. The row takes 1 MHz as the
* lower bound; the 1 kHz figure keeps the whole 1/f band as a bound.
noise v(xout.ap,xout.an) VDIFF dec 20 1k 10G 1
setplot noise2
let out_1khz = onoise_total
let source_1khz = sqrt(onoise_total_rinp^2 + onoise_total_rinn^2)
let load = sqrt(onoise_total_r.xpre.xrl1.rbody^2 + onoise_total_r.xpre.xrl2.rbody^2)

noise v(xout.ap,xout.an) VDIFF dec 20 1meg 10G 1
setplot noise4
let out_1mhz = onoise_total
let source_1mhz = sqrt(onoise_total_rinp^2 + onoise_total_rinn^2)

* Two samples of opposite polarity are averaged in the share, so the rms
* falls by sqrt(2).
let input_uv = out_1mhz/ac1.gain/sqrt(2)*1e6
let input_1khz_uv = noise2.out_1khz/ac1.gain/sqrt(2)*1e6
let preamp_uv = sqrt(out_1mhz^2 - source_1mhz^2)/ac1.gain/sqrt(2)*1e6
let load_uv = noise2.load/ac1.gain/sqrt(2)*1e6
print input_uv input_1khz_uv preamp_uv load_uv

* the tester model reads the 1 kHz figure, which keeps the 1/f band
echo "input_1khz_uv = $&input_1khz_uv" > noise_figures.txt

* The load resistors must add thermal noise, or the model lost it.
if load_uv le 1
  echo "Error: res_high_po loads show no noise"
end
.endc

.end
