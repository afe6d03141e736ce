* ============================================================================
* dowchop_core.spice   slicer core: six leaves and estimated wire loads
* ============================================================================

.include dowchop_inchop.spice
.include dowchop_preamp.spice
.include dowchop_outchop.spice
.include dowchop_strongarm.spice
.include dowchop_srlatch.spice
.include dowchop_phasegen.spice

.subckt dowchop_core INP INN IREF CLK REQA REQB REQS CHOPR POLA POLB DEC VDD VSS

* signal path
XCHOP  INP INN PINP PINN CS CSB CX CXB VDD VSS dowchop_inchop
XPRE   PINP PINN POUTP POUTN IREF VDD VSS dowchop_preamp
XOUT   POUTP POUTN BP BN TAS TASB TAX TAXB TBS TBSB TBX TBXB RA RAB RB RBB SH SHB
+      VDD VSS dowchop_outchop
XLATCH BP BN STB SETN RSTN VDD VSS dowchop_strongarm
XSR    SETN RSTN DEC VDD VSS dowchop_srlatch

* phases
XPHASE CLK REQA REQB REQS CHOPR POLA POLB CS CSB CX CXB TAS TASB TAX TAXB
+      TBS TBSB TBX TBXB RA RAB RB RBB SH SHB STB VDD VSS dowchop_phasegen

* ----------------------------------------------------------------------------
* estimated wire loads
* ----------------------------------------------------------------------------
* 0.1 fF/um of metal 2 over field; lengths from a core about 120 x 80 um

* preamplifier in and out, 50 and 100 um
CWPI1  PINP  VSS 5f
CWPI2  PINN  VSS 5f
CWPO1  POUTP VSS 10f
CWPO2  POUTN VSS 10f

* latch inputs and outputs
CWB1   BP    VSS 4f
CWB2   BN    VSS 4f
CWL1   SETN  VSS 3f
CWL2   RSTN  VSS 3f

* chopper drive, 60 um across the input pair
CWC1   CS    VSS 6f
CWC2   CSB   VSS 6f
CWC3   CX    VSS 6f
CWC4   CXB   VSS 6f

* sampling, reset and share drive, 40 um
CWT1   TAS   VSS 4f
CWT2   TASB  VSS 4f
CWT3   TAX   VSS 4f
CWT4   TAXB  VSS 4f
CWT5   TBS   VSS 4f
CWT6   TBSB  VSS 4f
CWT7   TBX   VSS 4f
CWT8   TBXB  VSS 4f
CWR1   RA    VSS 4f
CWR2   RAB   VSS 4f
CWR3   RB    VSS 4f
CWR4   RBB   VSS 4f
CWS1   SH    VSS 4f
CWS2   SHB   VSS 4f

* strobe, 80 um to the latch
CWST   STB   VSS 8f

.ends dowchop_core
