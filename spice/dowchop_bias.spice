* ============================================================================
* dowchop_bias.spice   shared tail bias with power-down
* ============================================================================
* NB is the reference's own gate line: IREF flows into it, and every tail
* mirror of every lane takes its gates from it.

.subckt dowchop_bias NB EN VDD VSS

* reference branch, self-cascode
* L = 2 keeps the mirror's lambda error small; W = 4 puts it in moderate inversion at 10 uA
XMR   BIASX NB VSS   VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4x stronger than XMR so XMR keeps about 0.11 V of drain-source voltage, above 4 UT
XMRC  NB    NB BIASX VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-down
* sinks the whole 10 uA of IREF at about 15 mV, so every tail is off by decades
XMOFF NB    ENB VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN ENB   EN  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP ENB   EN  VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends dowchop_bias
