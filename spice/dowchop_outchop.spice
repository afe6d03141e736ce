* ============================================================================
* dowchop_outchop.spice   output chopper, sampling pairs and charge sharing
* ============================================================================
* Pair A samples with polarity TAS/TAX, pair B with TBS/TBX. The latch sits
* on the B plates (BP, BN); a replica of its input pair loads the A plates.

.subckt dowchop_outchop INP INN BP BN TAS TASB TAX TAXB TBS TBSB TBX TBXB
+ RA RAB RB RBB SH SHB VDD VSS

* pair A, straight
* lvt 2.5/0.15 and 4/0.35: about 5 kOhm at ss cold on the 0.93 V output common mode, 1.4 kOhm at ff hot
XNAS1 INP TAS AP  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAS1 INP TASB AP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAS2 INN TAS AN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAS2 INN TASB AN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair A, crossed
XNAX1 INP TAX AN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAX1 INP TAXB AN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNAX2 INN TAX AP  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPAX2 INN TAXB AP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair B, straight
XNBS1 INP TBS BP  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBS1 INP TBSB BP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBS2 INN TBS BN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBS2 INN TBSB BN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pair B, crossed
XNBX1 INP TBX BN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBX1 INP TBXB BN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBX2 INN TBX BP  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPBX2 INN TBXB BP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential resets
* same devices as a sampling switch, so both pairs reset alike
XNRA AP RA AN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPRA AP RAB AN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNRB BP RB BN  VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XPRB BP RBB BN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* share switches
* only charge moves through them in a whole half-cycle, so they stay small
XNSHP AP SH BP  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSHP AP SHB BP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSHN AN SH BN  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPSHN AN SHB BN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling capacitors
* 5 x 5 um is about 50 fF, as much again as the latch input it shares with:
* kT/C stays near 20 uV at the input and the pair settles to 92% in 12 ns at ss hot
* each is two 3.5 x 3.5 um units of the common-centroid array, which with
* their perimeter come within 1% of one 5 x 5 um capacitor
XCAP1 AP VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCAP2 AP VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCAN1 AN VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCAN2 AN VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCBP1 BP VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCBP2 BP VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCBN1 BN VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XCBN2 BN VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* trim capacitors of the A plates
* On the extraction the B plates carry more than the A plates (their route to
* the latch, the latch's wiring and the bus shield), so the share weighed pair
* B 0.51 and pair A 0.47 at ss hot and let the preamplifier offset through.
* 1.9 x 1.9 um, about 11 fF at cap high, brings both weights to 0.489.
XCTP AP VSS sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
XCTN AN VSS sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* latch-load replica on pair A
* StrongARM input pair in its reset state (drains at VDD, tail off), so
* both pairs carry the same latch-input capacitance into the share
XRP  VDD AP RTAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XRN  VDD AN RTAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
XRT  RTAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

.ends dowchop_outchop
