* ============================================================================
* dowchop_strongarm.spice   StrongARM latch on the C_B plates
* ============================================================================
* SETN falls when INP > INN. Both outputs sit at VDD while STB is low.

.subckt dowchop_strongarm INP INN STB SETN RSTN VDD VSS

* input pair
* nfet_01v8 for the kit's lowest Vt mismatch: 16 x 0.5 = 8 um^2 gives 1.2 mV a device
XM1 X1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XM2 X2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32

* tail switch, wide so the pair starts in strong inversion
XM0 TAIL STB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* NMOS cross pair, 4 x 0.5 = 2 um^2
XM3 SETN RSTN X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 RSTN SETN X2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cross pair, 8 x 0.5 = 4 um^2
XM5 SETN RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XM6 RSTN SETN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* precharge of outputs and inner nodes, so no decision leaves memory
XM7  SETN STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8  RSTN STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9  X1   STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 X2   STB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends dowchop_strongarm
