* pairs_slicer.spice   extracted capacitors of a flat slicer, test case
.subckt dowchop_slicer VSS
Cw0 xlane_xcore_BP VSS 2.0f
Cw1 xlane_xcore_BN VSS 2.0f
Cw2 xlane_STB xlane_xcore_BP 0.30f
Cw3 xlane_STB xlane_xcore_BN 0.10f
Cw4 xlane_xcore_SETN VSS 11.5f
Cw5 xlane_xcore_RSTN VSS 11.0f
Cw6 xlane_xcore_SETN xlane_xcore_RSTN 0.5f
Cw7 xlane_xcore_POUTP VSS 5e-15
Cw8 xlane_xcore_POUTN VSS 5e-15
Cw9 xlane_xcore_xout_ap VSS 3f
Cw10 xlane_xcore_xout_an VSS 3f
Cw11 xlane_xcore_xsr_seti VSS 4f
Cw12 xlane_xcore_xsr_rsti VSS 4.25f
Cw13 xlane_cs VSS 6.0f
Cw14 xlane_csb VSS 6.5f
Cw15 xlane_cx VSS 6.0f
Cw16 xlane_cxb VSS 6.0f
Cw17 xlane_tas VSS 4f
Cw18 xlane_tasb VSS 4f
Cw19 xlane_tax VSS 4f
Cw20 xlane_taxb VSS 4f
Cw21 xlane_tbs VSS 4f
Cw22 xlane_tbsb VSS 4f
Cw23 xlane_tbx VSS 4f
Cw24 xlane_tbxb VSS 4f
Cw25 xlane_ra VSS 4f
Cw26 xlane_rab VSS 4f
Cw27 xlane_rb VSS 4f
Cw28 xlane_rbb VSS 4f
Cw29 xlane_sh VSS 5.0f
Cw30 xlane_shb VSS 4.5f
.ends
