* ============================================================================
* dowchop_preamp.spice   NMOS differential preamplifier with cascode tail
* ============================================================================
* OUTP rises with V(INP) - V(INN). Gain = (gm/ID) * ID * RL: 14.9 at ss cold,
* 12.0 at ss hot.

.subckt dowchop_preamp INP INN OUTP OUTN NB VDD VSS

* input pair, ABBA halves
* lvt in weak inversion: W/L = 264 a side keeps gm/ID near 21 at 85 C
XM1A OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=6 ad=10.56 as=10.56 pd=36 ps=36
XM2A OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=6 ad=10.56 as=10.56 pd=36 ps=36
XM2B OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=6 ad=10.56 as=10.56 pd=36 ps=36
XM1B OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=66 l=0.5 nf=6 ad=10.56 as=10.56 pd=36 ps=36

* loads
* 66.5 um of 0.69 um res_high_po is about 31 kOhm: ID*RL near 0.65 V at res high
* sets gain 12 at ss hot and leaves 0.93 V of output common mode at ss cold
XRL1 VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=66.5
XRL2 VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=66.5

* tail, four unit copies of the reference branch for 40 uA
XMT1 TAILX NB   VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAILX NB   VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAILX NB   VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAILX NB   VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 TAIL  NB   TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC2 TAIL  NB   TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC3 TAIL  NB   TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC4 TAIL  NB   TAILX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output clamp, anti-parallel diodes
* Limits the output to about 0.8 V differential at ss cold, so a lane far from
* its threshold settles within the track window and draws little input
* current at its sample instant. W = 32 rather than 2 settles the clamped
* output fast enough for 0.2 uA at ss hot, and still leaves the gain at 1 mV
* unchanged to five digits at ff hot.
XMKP OUTN OUTP OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=40.64 ps=40.64
XMKN OUTP OUTN OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=4.64 pd=40.64 ps=40.64

* neutralization
* about 40 fF from each input to the output of the opposite side cancels most
* of the pair's gate-drain Miller current while the output settles
XCNP INP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCNN INN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

.ends dowchop_preamp
