* ============================================================================
* preamp.sp   preamplifier gain, switch resistance and track settling
* ============================================================================

.param vcm=1.1 vstep=2m
.csparam vddc={vdd}
.include $ROOT/spice/dowchop_slicer.spice

* supplies and reference
VDD   VDD   0 {vdd}
VREF  VREFS 0 {vdd}
IREF  VREFS IREF 10u

* input, INP - INN = V(DIFF) about vcm
VDIFF DIFF  0 DC {vstep}
VCM   CM    0 {vcm}
EINP  INPS  CM DIFF 0 0.5
EINN  INNS  CM DIFF 0 -0.5
RINP  INPS  INP 1k
RINN  INNS  INN 1k

* static drive at the rails
VHI   HIS   0 {vdd}
VLO   LOS   0 0
RHI   HIS   HI 1k
RLO   LOS   LO 1k

* ----------------------------------------------------------------------------
* signal path
* ----------------------------------------------------------------------------
* CLK low and REQB high hold the slicer in h3 at the operating point: the
* input chopper straight (chop latch closed, set by nodeset), pair B tracking
* straight onto the StrongARM inputs, pair A holding, share open, StrongARM
* in reset. The transient then raises CLK for a high half of the clock; on
* its fall the phase generator resets pair B and tracks again, as in
* operation.

VCLK  CLKS  0 PWL(0 0 1n 0 1.1n {vdd} 16.625n {vdd} 16.725n 0)
RCLK  CLKS  CLK 1k

XDUT INP INN IREF HI CLK LO HI LO LO LO LO DEC VDD 0 dowchop_slicer
.nodeset v(xdut.xlane.xphase.ln)=0 v(xdut.xlane.xphase.lq)=0 v(xdut.xlane.xphase.lqb)={vdd}

* Tail headroom on a schematic copy of the preamplifier, with its own
* reference, because the extracted core renumbers the devices whose Vdsat
* it reads
VREFT VREFTS 0 {vdd}
IREFT VREFTS IREFT 10u
XBIAST IREFT VDD VDD 0 dowchop_bias
XTAIL CM CM TAILP TAILN IREFT VDD 0 dowchop_preamp

* ----------------------------------------------------------------------------
* switch resistance
* ----------------------------------------------------------------------------
* Each copy holds 1 mV across one closed gate. The A plates are internal to
* the output chopper, so the straight switch of pair B, the same devices, is
* measured at the output common mode instead.

* input chopper at vcm
XRCH  CM CM CHP CHN HI LO LO HI VDD 0 dowchop_inchop
VCHP  CHP   0 {vcm-1m}
VCHN  CHN   0 {vcm-1m}

* Sampling switch at the output common mode, set from a first operating
* point. The copy has constant drives, so the transient leaves it alone.
VCMO  CMO   0 DC {vcm}
VOFS  TRPS  CMO DC -1m
VTRP  TRP   TRPS 0
VTRN  TRN   TRPS 0
XRTR  CMO CMO TRP TRN LO HI LO HI HI LO LO HI LO HI LO HI LO HI
+     VDD 0 dowchop_outchop

.control
set num_threads=1
save v(xdut.xlane.xcore.poutp) v(xdut.xlane.xcore.poutn) v(xdut.xlane.xcore.bp) v(xdut.xlane.xcore.bn)
+    v(xdut.xlane.tbs) v(xtail.tail) v(xtail.tailx)
+    i(vchp) i(vtrp) v(cmo)

* operating point, then again with the copy at the output common mode
op
let out_cm = 0.5*(v(xdut.xlane.xcore.poutp)+v(xdut.xlane.xcore.poutn))
alter vcmo dc = $&out_cm
op
let out_cm_v = 0.5*(v(xdut.xlane.xcore.bp)+v(xdut.xlane.xcore.bn))
let ron_chop_kohm = 1e-3/i(vchp)/1e3
let ron_track_kohm = 1e-3/i(vtrp)/1e3

* Tail headroom. The self-cascode holds the mirror devices at the drain
* voltage of the reference branch, below their vdsat, so the tail node's
* room is that of the cascode devices alone.
let tail_v = v(xtail.tail)
let tailx_v = v(xtail.tailx)
let vdsat_mirror_v = @m.xtail.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_cascode_v = @m.xtail.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_tail_margin_v = tail_v - tailx_v - vdsat_cascode_v
print out_cm_v ron_chop_kohm ron_track_kohm
print tail_v tailx_v vdsat_mirror_v vdsat_cascode_v vds_tail_margin_v

* gain and input-referred offset about zero
dc VDIFF -1m 1m 1m
let vout = v(xdut.xlane.xcore.bp) - v(xdut.xlane.xcore.bn)
let gain = (vout[2] - vout[0])/2e-3
let raw_offset_mv = -vout[1]/gain*1e3
print gain raw_offset_mv

* Track settling from a reset pair with the input already applied, as in
* operation. The window is 12 ns, the shortest track window over the corners,
* counted from the track edge that follows the reset pulse.
tran 10p 115n 0 20p
let plate = v(xdut.xlane.xcore.bp) - v(xdut.xlane.xcore.bn)
let half_vdd = vddc / 2
meas tran track_start when v(xdut.xlane.tbs)=half_vdd rise=1 td=16n
let window_end = track_start + 12n
meas tran plate_start find plate at=track_start
meas tran plate_final find plate at=110n
meas tran plate_window find plate at=window_end
let plate_63 = plate_start + 0.632*(plate_final - plate_start)
meas tran time_63 when plate=plate_63 rise=1 td=16n
let tau_ns = (time_63 - track_start)/1n
let settled_fraction = (plate_window - plate_start)/(plate_final - plate_start)
print tau_ns settled_fraction
.endc

.end
