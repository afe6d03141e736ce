* Gate sweeps and input pair operating point at corner @CORNER@
* =============================================================================
* dowchop/tables_mos.sp
* Gate sweeps and input pair operating point
* =============================================================================

.include corner.spice

* Supply and gate drive
vsupply vdd 0 {supply}
vgate   g   0 0

* PMOS gates follow the NMOS gate down from the supply
egatep gp 0 vdd g 1

* Swept devices, W = 5 um keeps narrow-width effects out of the per-um figures
@DEVICES@

* Input pair half as drawn in the preamplifier
vpair_gate  pair_gate  0 @PAIR_GATE@
vpair_drain pair_drain 0 {supply-@PAIR_DROP@}
ipair       tail       0 @PAIR_CURRENT@
@PAIR@

@SAVES@

.control
set num_threads=1
set filetype=binary
op
write pair.raw @PAIR_VECTORS@
dc vgate @START@ @STOP@ @STEP@
write mos.raw
.endc

.end
