* ============================================================================
* phasegen.sp   phase generator timing on its real loads at 32 MHz
* ============================================================================

.include $ROOT/spice/dowchop_slicer.spice

* supply
VDD   VDD    0 {vdd}

* ----------------------------------------------------------------------------
* clock and requests
* ----------------------------------------------------------------------------
* Clock rises at 5.05 ns + k * 31.25 ns, and decision d starts at edge 2d.
* Requests change 0.3 ns after the edge that the sequencer's flops would
* launch them from. Before 5 ns the bench sits in h3 of an earlier decision.

VCLK  CLKS   0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK  CLKS   CLK 1k

* REQA in cycle 0, REQB and CHOPR in cycle 1
VREQA REQAS  0 PULSE(0 {vdd} 5.3n 100p 100p 31.15n 62.5n)
VREQB REQBS  0 PULSE({vdd} 0 5.3n 100p 100p 31.15n 62.5n)
VCHPR CHOPRS 0 PULSE({vdd} 0 5.3n 100p 100p 31.15n 62.5n)
RREQA REQAS  REQA 1k
RREQB REQBS  REQB 1k
RCHPR CHOPRS CHOPR 1k

* REQS through h3 and h0, launched on falling edges
VREQS REQSS  0 PULSE({vdd} 0 20.925n 100p 100p 31.15n 62.5n)
RREQS REQSS  REQS 1k

* pair A samples straight, pair B crossed
VPOLA POLAS  0 0
VPOLB POLBS  0 {vdd}
RPOLA POLAS  POLA 1k
RPOLB POLBS  POLB 1k

* ----------------------------------------------------------------------------
* slicer
* ----------------------------------------------------------------------------
* The phase generator drives its real loads, the core with the wires between
* them. The input sits 20 mV apart about 1.1 V, so the StrongARM never stalls.

VREF  VREFS  0 {vdd}
IREF  VREFS  IREF 10u
VEN   ENS    0 {vdd}
REN   ENS    EN 1k
VINP  INPS   0 1.11
VINN  INNS   0 1.09
RINP  INPS   INP 1k
RINN  INNS   INN 1k

XDUT  INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD 0 dowchop_slicer
CWDEC DEC    0 10f

* chop latch starts in state 1, as after cycle 1
.ic v(xdut.xlane.xphase.ln)={vdd} v(xdut.xlane.xphase.lq)={vdd} v(xdut.xlane.xphase.lqb)=0

.control
set num_threads=1
save v(vdd) v(clk)
+    v(xdut.xlane.cs) v(xdut.xlane.csb) v(xdut.xlane.cx) v(xdut.xlane.cxb) v(xdut.xlane.tas)
+    v(xdut.xlane.tasb) v(xdut.xlane.tax) v(xdut.xlane.taxb) v(xdut.xlane.tbs) v(xdut.xlane.tbsb)
+    v(xdut.xlane.tbx) v(xdut.xlane.tbxb) v(xdut.xlane.ra) v(xdut.xlane.rab) v(xdut.xlane.rb)
+    v(xdut.xlane.rbb) v(xdut.xlane.sh) v(xdut.xlane.shb) v(xdut.xlane.stb)
* four decisions and the share and strobe of the last
tran 20p 300n 0 20p

* figures from python3 -m dowchop.phases, under the phase generator's own names
let cs = v(xdut.xlane.cs)
let csb = v(xdut.xlane.csb)
let cx = v(xdut.xlane.cx)
let cxb = v(xdut.xlane.cxb)
let tas = v(xdut.xlane.tas)
let tasb = v(xdut.xlane.tasb)
let tax = v(xdut.xlane.tax)
let taxb = v(xdut.xlane.taxb)
let tbs = v(xdut.xlane.tbs)
let tbsb = v(xdut.xlane.tbsb)
let tbx = v(xdut.xlane.tbx)
let tbxb = v(xdut.xlane.tbxb)
let ra = v(xdut.xlane.ra)
let rab = v(xdut.xlane.rab)
let rb = v(xdut.xlane.rb)
let rbb = v(xdut.xlane.rbb)
let sh = v(xdut.xlane.sh)
let shb = v(xdut.xlane.shb)
let stb = v(xdut.xlane.stb)
set filetype=binary
write phasegen.raw v(vdd) v(clk) cs csb cx cxb tas tasb tax taxb tbs tbsb tbx tbxb
+    ra rab rb rbb sh shb stb
.endc

.end
