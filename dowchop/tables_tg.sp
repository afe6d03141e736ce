* Transmission gate on-resistance at corner @CORNER@
* =============================================================================
* dowchop/tables_tg.sp
* Low-Vt transmission gate resistance against signal level
* =============================================================================

.include corner.spice

* Supply and signal
vsupply vdd    0 {supply}
vsignal signal 0 @START@

* Far side held a fixed drop below the signal
vdrop signal far @DROP@

* Gates at the rails, current sensed per device
@SWITCHES@

.control
set num_threads=1
set filetype=binary
dc vsignal @START@ @STOP@ @STEP@
write tg.raw @SAVES@
.endc

.end
