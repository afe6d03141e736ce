* pairs_extracted.spice   extracted capacitors of a mirrored core, test case
.subckt dowchop_core BP BN STB SETN RSTN POUTP POUTN VSS
Cw0 BP VSS 2.0f
Cw1 BN VSS 2.0f
Cw2 STB BP 0.30f
Cw3 STB BN 0.10f
Cw4 SETN VSS 11.5f
Cw5 RSTN VSS 11.0f
Cw6 SETN RSTN 0.5f
Cw7 POUTP VSS 5e-15
Cw8 POUTN VSS 5e-15
Cw9 xout_ap VSS 3f
Cw10 xout_an VSS 3f
Cw11 xsr_seti VSS 4f
Cw12 xsr_rsti VSS 4.25f
.ends
