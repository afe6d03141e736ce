* ============================================================================
* dowchop_phasegen.spice   break-before-make phase generator and drivers
* ============================================================================
* Requests that gate the low clock half (REQA, REQB, CHOPR, POLA, POLB) change
* just after a rising CLK edge and REQS just after a falling one, so every
* gated phase below starts from a stable request.

* ----------------------------------------------------------------------------
* gates
* ----------------------------------------------------------------------------

* minimum inverter; drivers below use the wider one
.subckt dowchop_pg_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dowchop_pg_inv

* 3x drive for switch gates and the strobe line
.subckt dowchop_pg_drv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends dowchop_pg_drv

* long-channel inverter for the break-before-make sense
.subckt dowchop_pg_slow A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dowchop_pg_slow

* reset-pulse delay line
.subckt dowchop_pg_delay A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dowchop_pg_delay

* longer still, for the chopper's break-before-make sense
.subckt dowchop_pg_slower A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dowchop_pg_slower

.subckt dowchop_pg_nand2 A B Y VDD VSS
XMN1 Y A N1  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dowchop_pg_nand2

.subckt dowchop_pg_nand3 A B C Y VDD VSS
XMN1 Y A N1  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends dowchop_pg_nand3

.subckt dowchop_pg_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 Y A P1  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84
XMP2 P1 B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=2.84 ps=2.84
.ends dowchop_pg_nor2

.subckt dowchop_pg_nor3 A B C Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 Y A P1  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
XMP2 P1 B P2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
XMP3 P2 C VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7
.ends dowchop_pg_nor3

* transmission gate for the chop latch
.subckt dowchop_pg_tg A Y EN ENB VDD VSS
XMN A EN Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dowchop_pg_tg

* ----------------------------------------------------------------------------
* phase generator
* ----------------------------------------------------------------------------

.subckt dowchop_phasegen CLK REQA REQB REQS CHOPR POLA POLB CS CSB CX CXB
+ TAS TASB TAX TAXB TBS TBSB TBX TBXB RA RAB RB RBB SH SHB STB VDD VSS

* clock and requests
XICKB  CLK   CKB   VDD VSS dowchop_pg_inv
XICK   CKB   CK    VDD VSS dowchop_pg_inv
XIRQA  REQA  REQAB VDD VSS dowchop_pg_inv
XIRQB  REQB  REQBB VDD VSS dowchop_pg_inv
XIRQS  REQS  REQSB VDD VSS dowchop_pg_inv
XIPLA  POLA  POLAB VDD VSS dowchop_pg_inv
XIPLB  POLB  POLBB VDD VSS dowchop_pg_inv

* reset pulse, one delay line for both pairs so their resets last equally long
XD1 CKB D1   VDD VSS dowchop_pg_delay
XD2 D1  D2   VDD VSS dowchop_pg_delay
XD3 D2  D3   VDD VSS dowchop_pg_delay
XD4 D3  CKBD VDD VSS dowchop_pg_delay
XPUL CKB D3 PULN VDD VSS dowchop_pg_nand2

* pair resets, after the share is sensed off so no reset shorts a shared pair
XRA  PULN REQAB SHL RA0 VDD VSS dowchop_pg_nor3
XRAB RA0  RAB VDD VSS dowchop_pg_drv
XRAD RAB  RA  VDD VSS dowchop_pg_drv
XRB  PULN REQBB SHL RB0 VDD VSS dowchop_pg_nor3
XRBB RB0  RBB VDD VSS dowchop_pg_drv
XRBD RBB  RB  VDD VSS dowchop_pg_drv

* track A, after its reset pulse
XTA   CKB CKBD REQA TAN VDD VSS dowchop_pg_nand3
XTAS  TAN POLA  TAS0 VDD VSS dowchop_pg_nor2
XTAX  TAN POLAB TAX0 VDD VSS dowchop_pg_nor2
XTASB TAS0 TASB VDD VSS dowchop_pg_drv
XTASD TASB TAS  VDD VSS dowchop_pg_drv
XTAXB TAX0 TAXB VDD VSS dowchop_pg_drv
XTAXD TAXB TAX  VDD VSS dowchop_pg_drv

* track B
XTB   CKB CKBD REQB TBN VDD VSS dowchop_pg_nand3
XTBS  TBN POLB  TBS0 VDD VSS dowchop_pg_nor2
XTBX  TBN POLBB TBX0 VDD VSS dowchop_pg_nor2
XTBSB TBS0 TBSB VDD VSS dowchop_pg_drv
XTBSD TBSB TBS  VDD VSS dowchop_pg_drv
XTBXB TBX0 TBXB VDD VSS dowchop_pg_drv
XTBXD TBXB TBX  VDD VSS dowchop_pg_drv

* track sensed off: taken after the last driver, so the PMOS halves count too,
* through slow inverters that stretch each gap to about 0.3 ns at ff hot
XSAS TASB SAS VDD VSS dowchop_pg_slow
XSAX TAXB SAX VDD VSS dowchop_pg_slow
XSBS TBSB SBS VDD VSS dowchop_pg_slow
XSBX TBXB SBX VDD VSS dowchop_pg_slow
XOFA SAS SAX OFFA VDD VSS dowchop_pg_nor2
XOFB SBS SBX OFFB VDD VSS dowchop_pg_nor2
XTRK OFFA OFFB TRK VDD VSS dowchop_pg_nand2

* share, in the high half after both tracks are off
XSH   CKB REQSB TRK SH0 VDD VSS dowchop_pg_nor3
XSHB  SH0 SHB VDD VSS dowchop_pg_drv
XSHD  SHB SH  VDD VSS dowchop_pg_drv
XSHL  SHB SHL VDD VSS dowchop_pg_slow

* strobe, in the low half of a decision's first clock after the share is off
XST   CK REQAB SHL STN VDD VSS dowchop_pg_nor3
XSTB  STN STBB VDD VSS dowchop_pg_drv
XSTD  STBB STB VDD VSS dowchop_pg_drv

* chop latch, open in the high half once both tracks are off
XEN   CKB TRK EN VDD VSS dowchop_pg_nor2
XENB  EN ENB VDD VSS dowchop_pg_inv
XLI   CHOPR LN EN ENB VDD VSS dowchop_pg_tg
XLQB  LN LQB VDD VSS dowchop_pg_inv
XLQ   LQB LQ VDD VSS dowchop_pg_inv
XLF   LQ LN ENB EN VDD VSS dowchop_pg_tg

* input chopper drive, straight and crossed break-before-make through the
* same slow sense inverters
XCS   LQ  CXS CS0 VDD VSS dowchop_pg_nor2
XCX   LQB CSS CX0 VDD VSS dowchop_pg_nor2
XCSB  CS0 CSB VDD VSS dowchop_pg_drv
XCSD  CSB CS  VDD VSS dowchop_pg_drv
XCXB  CX0 CXB VDD VSS dowchop_pg_drv
XCXD  CXB CX  VDD VSS dowchop_pg_drv
XCSS  CSB CSS VDD VSS dowchop_pg_slower
XCXS  CXB CXS VDD VSS dowchop_pg_slower

.ends dowchop_phasegen
