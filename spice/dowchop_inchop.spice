* ============================================================================
* dowchop_inchop.spice   input chopper of four CMOS transmission gates
* ============================================================================
* CS/CSB close the straight gates, CX/CXB the crossed ones. The phase
* generator keeps the two sets break-before-make.

.subckt dowchop_inchop INP INN OUTP OUTN CS CSB CX CXB VDD VSS

* straight
* lvt on both halves: at 1.1 V common mode and 1.62 V the standard devices barely conduct
XNSP INP CS OUTP  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSP INP CSB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSN INN CS OUTN  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSN INN CSB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crossed
XNXP INP CX OUTN  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXP INP CXB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNXN INN CX OUTP  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPXN INN CXB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends dowchop_inchop
