* ============================================================================
* dowchop_slicer.spice   slicer: drawn core and phase generator
* ============================================================================

.include dowchop_core.spice
.include dowchop_phasegen.spice

.subckt dowchop_slicer INP INN IREF CLK REQA REQB REQS CHOPR POLA POLB DEC VDD VSS

XCORE  INP INN IREF CS CSB CX CXB TAS TASB TAX TAXB TBS TBSB TBX TBXB
+      RA RAB RB RBB SH SHB STB DEC VDD VSS dowchop_core
XPHASE CLK REQA REQB REQS CHOPR POLA POLB CS CSB CX CXB TAS TASB TAX TAXB
+      TBS TBSB TBX TBXB RA RAB RB RBB SH SHB STB VDD VSS dowchop_phasegen

* ----------------------------------------------------------------------------
* estimated phase wire loads
* ----------------------------------------------------------------------------
* 0.1 fF/um of metal 2 over field, from the phase generator across the core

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

.ends dowchop_slicer
