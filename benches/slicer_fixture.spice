* ============================================================================
* slicer_fixture.spice   supplies, clock, reset and load of a slicer bench
* ============================================================================
* Every input reaches the IP through 1 kOhm with 100 ps edges. The reference
* current and the DEC load flop have supplies of their own, so they stay out
* of the supply current.

* supplies
VDD   VDD   0 {vdd}
VDDD  VDDD  0 {vdd}
VREF  VREFS 0 {vdd}
IREF  VREFS IREF 10u

* clock, rising edges at 5.05 ns + k * 31.25 ns
VCLK  CLKS  0 PULSE(0 {vdd} 5n 100p 100p 15.525n 31.25n)
RCLK  CLKS  CLK 1k

* bias enabled from the start
VEN   ENS   0 {vdd}
REN   ENS   EN 1k

* reset released at 12 ns
VRST  RSTS  0 PWL(0 0 12n 0 12.1n {vdd})
RRST  RSTS  RST_N 1k

* input, INP - INN = V(DIFF), common mode vcm
VCM   CM    0 {vcm}
EINP  INPS  CM DIFF 0 0.5
EINN  INNS  CM DIFF 0 -0.5
RINP  INPS  INP 1k
RINN  INNS  INN 1k

* DEC load: the receiver's capture flop on a supply of its own, and 10 fF of wire
VLOAD VLOAD 0 {vdd}
XLOAD CLK DEC 0 0 VLOAD VLOAD QLOAD sky130_fd_sc_hd__dfxtp_1
CWDEC DEC 0 10f
