* ============================================================================
* preamp.sp   preamplifier gain, switch resistance and track settling
* ============================================================================

.param vcm=1.1 vstep=2m
.include $ROOT/spice/dowchop_core.spice
.include $ROOT/spice/dowchop_inchop.spice
.include $ROOT/spice/dowchop_preamp.spice
.include $ROOT/spice/dowchop_outchop.spice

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

* gate drive at the rails
VGHI  GHIS  0 {vdd}
VGLO  GLOS  0 0
RGHI  GHIS  GHI 1k
RGLO  GLOS  GLO 1k

* ----------------------------------------------------------------------------
* signal path
* ----------------------------------------------------------------------------
* input chopper straight, pair A tracks straight, pair B, resets and share
* off, StrongARM in reset

XDUT  INP INN IREF GHI GLO GLO GHI GTR GTRB GLO GHI GLO GHI GLO GHI GRS GRSB GLO GHI
+     GLO GHI GLO DEC VDD 0 dowchop_core

* pair A track and reset drive: tracking at the operating point, then the
* transient opens the track, resets the pair and tracks again from 2 ns
VGTR  GTRS  0 PWL(0 {vdd} 0.5n {vdd} 0.6n 0 1.95n 0 2.05n {vdd})
VGTRB GTRBS 0 PWL(0 0 0.5n 0 0.6n {vdd} 1.95n {vdd} 2.05n 0)
VGRS  GRSS  0 PWL(0 0 0.8n 0 0.9n {vdd} 1.8n {vdd} 1.9n 0)
VGRSB GRSBS 0 PWL(0 {vdd} 0.8n {vdd} 0.9n 0 1.8n 0 1.9n {vdd})
RGTR  GTRS  GTR  1k
RGTRB GTRBS GTRB 1k
RGRS  GRSS  GRS  1k
RGRSB GRSBS GRSB 1k

* Tail headroom on a schematic copy of the preamplifier, with its own
* reference, because the extracted core renumbers the devices whose Vdsat
* it reads
VREFT VREFTS 0 {vdd}
IREFT VREFTS IREFT 10u
XTAIL CM CM TAILP TAILN IREFT VDD 0 dowchop_preamp

* ----------------------------------------------------------------------------
* switch resistance
* ----------------------------------------------------------------------------
* Each copy holds 1 mV across one closed gate. The A plates are internal to
* the output chopper, so the straight switch of pair B, the same devices, is
* measured at the output common mode instead.

* input chopper at vcm
XRCH  CM CM CHP CHN GHI GLO GLO GHI VDD 0 dowchop_inchop
VCHP  CHP   0 {vcm-1m}
VCHN  CHN   0 {vcm-1m}

* sampling switch at the output common mode
BCMO  CMO   0 V=0.5*(V(xdut.poutp)+V(xdut.poutn))
BTRP  TRPS  0 V=V(CMO)-1m
BTRN  TRNS  0 V=V(CMO)-1m
VTRP  TRP   TRPS 0
VTRN  TRN   TRNS 0
XRTR  CMO CMO TRP TRN GLO GHI GLO GHI GHI GLO GLO GHI GLO GHI GLO GHI GLO GHI
+     VDD 0 dowchop_outchop

.control
set num_threads=1
save v(xdut.poutp) v(xdut.poutn) v(xdut.xout.ap) v(xdut.xout.an) v(xtail.tail) v(xtail.tailx)
+    i(vchp) i(vtrp) v(cmo)

* operating point
op
let out_cm_v = 0.5*(v(xdut.xout.ap)+v(xdut.xout.an))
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
let vout = v(xdut.xout.ap) - v(xdut.xout.an)
let gain = (vout[2] - vout[0])/2e-3
let raw_offset_mv = -vout[1]/gain*1e3
print gain raw_offset_mv

* Track settling from a reset pair with the input already applied, as in
* operation. The window is 12 ns, the shortest track window over the corners,
* counted from the track edge at 2 ns.
tran 10p 100n 0 10p
let plate = v(xdut.xout.ap) - v(xdut.xout.an)
meas tran plate_start find plate at=1.95n
meas tran plate_final find plate at=100n
meas tran plate_window find plate at=14n
let plate_63 = plate_start + 0.632*(plate_final - plate_start)
meas tran time_63 when plate=plate_63 rise=1
let tau_ns = (time_63 - 2n)/1n
let settled_fraction = (plate_window - plate_start)/(plate_final - plate_start)
print tau_ns settled_fraction
.endc

.end
