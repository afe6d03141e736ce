* ============================================================================
* dowchop_core.spice   drawn slicer core: signal path and latches
* ============================================================================

.include dowchop_inchop.spice
.include dowchop_preamp.spice
.include dowchop_outchop.spice
.include dowchop_strongarm.spice
.include dowchop_srlatch.spice

.subckt dowchop_core INP INN NB CS CSB CX CXB TAS TASB TAX TAXB TBS TBSB
+ TBX TBXB RA RAB RB RBB SH SHB STB DEC VDD VSS

* signal path
XCHOP  INP INN PINP PINN CS CSB CX CXB VDD VSS dowchop_inchop
XPRE   PINP PINN POUTP POUTN NB VDD VSS dowchop_preamp
XOUT   POUTP POUTN BP BN TAS TASB TAX TAXB TBS TBSB TBX TBXB RA RAB RB RBB SH SHB
+      VDD VSS dowchop_outchop
XLATCH BP BN STB SETN RSTN VDD VSS dowchop_strongarm
XSR    SETN RSTN DEC VDD VSS dowchop_srlatch

.ends dowchop_core
