* ============================================================================
* phasegen.sp   phase generator timing on its real loads at 32 MHz
* ============================================================================

.include ../spice/dowchop_inchop.spice
.include ../spice/dowchop_outchop.spice
.include ../spice/dowchop_strongarm.spice
.include ../spice/dowchop_phasegen.spice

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
* phase generator and its loads
* ----------------------------------------------------------------------------

XPG   CLK REQA REQB REQS CHOPR POLA POLB CS CSB CX CXB TAS TASB TAX TAXB
+     TBS TBSB TBX TBXB RA RAB RB RBB SH SHB STB VDD 0 dowchop_phasegen

* channels near 1.2 V, 20 mV apart so the StrongARM never stalls
VLDP  LDPS   0 1.21
VLDN  LDNS   0 1.19
RLIP  LDPS   LIP 1k
RLIN  LDNS   LIN 1k
RLOP  LDPS   LOP 1k
RLON  LDNS   LON 1k

* input chopper, outputs held near its inputs
XCHOP LIP LIN PINP PINN CS CSB CX CXB VDD 0 dowchop_inchop
RPIP  PINP   LIP 10k
RPIN  PINN   LIN 10k

* output chopper and the StrongARM on the B plates
XOUT  LOP LON BP BN TAS TASB TAX TAXB TBS TBSB TBX TBXB RA RAB RB RBB SH SHB
+     VDD 0 dowchop_outchop
XLATCH BP BN STB SETN RSTN VDD 0 dowchop_strongarm

* wire loads as in the core
CWPI1 PINP   0 5f
CWPI2 PINN   0 5f
CWPO1 LOP    0 10f
CWPO2 LON    0 10f
CWB1  BP     0 4f
CWB2  BN     0 4f
CWL1  SETN   0 3f
CWL2  RSTN   0 3f
CWC1  CS     0 6f
CWC2  CSB    0 6f
CWC3  CX     0 6f
CWC4  CXB    0 6f
CWT1  TAS    0 4f
CWT2  TASB   0 4f
CWT3  TAX    0 4f
CWT4  TAXB   0 4f
CWT5  TBS    0 4f
CWT6  TBSB   0 4f
CWT7  TBX    0 4f
CWT8  TBXB   0 4f
CWR1  RA     0 4f
CWR2  RAB    0 4f
CWR3  RB     0 4f
CWR4  RBB    0 4f
CWS1  SH     0 4f
CWS2  SHB    0 4f
CWST  STB    0 8f

* chop latch starts in state 1, as after cycle 1
.ic v(xpg.ln)={vdd} v(xpg.lq)={vdd} v(xpg.lqb)=0

.control
set num_threads=1
save v(vdd) v(clk) v(cs) v(csb) v(cx) v(cxb) v(tas) v(tasb) v(tax) v(taxb)
+    v(tbs) v(tbsb) v(tbx) v(tbxb) v(ra) v(rab) v(rb) v(rbb) v(sh) v(shb) v(stb)
* four decisions and the share and strobe of the last
tran 20p 300n 0 20p

* figures from python3 -m dowchop.phases
set filetype=binary
write phasegen.raw v(vdd) v(clk) v(cs) v(csb) v(cx) v(cxb) v(tas) v(tasb)
+    v(tax) v(taxb) v(tbs) v(tbsb) v(tbx) v(tbxb) v(ra) v(rab) v(rb) v(rbb)
+    v(sh) v(shb) v(stb)
.endc

.end
