* ============================================================================
* dowchop_lane.spice   drawn lane: core and phase generator
* ============================================================================
* A lane holds no reference branch. Its tails mirror NB, so several lanes can
* share one bias leaf.

.include dowchop_core.spice
.include dowchop_phasegen.spice

.subckt dowchop_lane INP INN NB CLK REQA REQB REQS CHOPR POLA POLB DEC VDD VSS

XCORE  INP INN NB CS CSB CX CXB TAS TASB TAX TAXB TBS TBSB TBX TBXB
+      RA RAB RB RBB SH SHB STB DEC VDD VSS dowchop_core
XPHASE CLK REQA REQB REQS CHOPR POLA POLB CS CSB CX CXB TAS TASB TAX TAXB
+      TBS TBSB TBX TBXB RA RAB RB RBB SH SHB STB VDD VSS dowchop_phasegen

.ends dowchop_lane
