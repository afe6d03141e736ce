* ============================================================================
* dowchop_slicer.spice   drawn slicer: bias leaf and one lane
* ============================================================================
* IREF is the bias leaf's NB line itself.

.include dowchop_bias.spice
.include dowchop_lane.spice

.subckt dowchop_slicer INP INN IREF EN CLK REQA REQB REQS CHOPR POLA POLB DEC VDD VSS

XBIAS IREF EN VDD VSS dowchop_bias
XLANE INP INN IREF CLK REQA REQB REQS CHOPR POLA POLB DEC VDD VSS dowchop_lane

.ends dowchop_slicer
