* Poly resistor and MIM capacitor at corner @CORNER@
* =============================================================================
* dowchop/tables_passive.sp
* res_high_po resistance and cap_mim_m3_1 capacitance
* =============================================================================

.include corner.spice

* Two lengths at the load width separate the contact heads from the body
vtop    top    0 {supply}
vbottom bottom 0 {supply-@DROP@}
vlong   top long  0
vshort  top short 0
xlong   long  bottom 0 sky130_fd_pr__res_high_po w=@WIDTH@ l=@LONG@
xshort  short bottom 0 sky130_fd_pr__res_high_po w=@WIDTH@ l=@SHORT@

* Two squares separate area and perimeter capacitance
@CAPACITORS@

.control
set num_threads=1
set filetype=binary
op
write resistor.raw i(vlong) i(vshort)
ac lin 1 1meg 1meg
write capacitor.raw @VECTORS@
.endc

.end
