* ============================================================================
* dowchop_preamp.spice   NMOS differential preamplifier with cascode tail
* ============================================================================
* OUTP rises with V(INP) - V(INN). Gain = (gm/ID) * ID * RL, about 14 at ss cold.

.subckt dowchop_preamp INP INN OUTP OUTN IREF VDD VSS

* input pair, ABBA halves
* lvt for weak inversion: W/L = 176 a side gives gm/ID near 28 at -40 C and 18 at 85 C
XM1A OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=4 ad=7.04 as=7.04 pd=24 ps=24
XM2A OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=4 ad=7.04 as=7.04 pd=24 ps=24
XM2B OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=4 ad=7.04 as=7.04 pd=24 ps=24
XM1B OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.5 nf=4 ad=7.04 as=7.04 pd=24 ps=24

* loads
* 62 um of 0.69 um res_high_po is about 30 kOhm: ID*RL near 0.6 V keeps the output common mode above 0.93 V
XRL1 VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=62
XRL2 VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=62

* reference branch, self-cascode
* L = 2 keeps the mirror's lambda error small; W = 4 puts it in moderate inversion at 10 uA
XMR   BIASX IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4x stronger than XMR so XMR keeps about 0.11 V of drain-source voltage, above 4 UT
XMRC  IREF  IREF BIASX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, four unit copies for 40 uA
XMT1 TAILX IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAILX IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAILX IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAILX IREF VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 TAIL  IREF TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 TAIL  IREF TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 TAIL  IREF TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC4 TAIL  IREF TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends dowchop_preamp
