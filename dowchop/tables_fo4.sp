* Inverter and driver delays at corner @CORNER@
* =============================================================================
* dowchop/tables_fo4.sp
* Gate delays into fan-out of four and 40 fF
* =============================================================================

.include corner.spice

* Gates as sized in the phase generator
@CELLS@

* Supply and stimulus
vsupply   vdd      0 {supply}
vstimulus stimulus 0 pulse(0 {supply} 1n 100p 100p 2n 4n)

* Each gate under test is driven by a copy of itself that also sees a fan-out of four, so its input edge is realistic.
* Loads of a fan-out case are themselves loaded by four for their Miller capacitance.
@CASES@

.control
set num_threads=1
set filetype=binary
tran 1p 5.5n 0 2p
write fo4.raw @VECTORS@
.endc

.end
