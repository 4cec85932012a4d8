* three abutted slices; every per-slice pin stays its own

.subckt slice_row VDD VSS STB PD PHI1EB VINP VINN PHI1 PHI2 REFP1 REFN1 IB1 T1 REFP2 REFN2 IB2 T2 REFP3 REFN3 IB3 T3
xslice1 VDD VSS VINP VINN REFP1 REFN1 PHI1 PHI2 PHI1EB STB IB1 PD T1 slice
xslice2 VDD VSS VINP VINN REFP2 REFN2 PHI1 PHI2 PHI1EB STB IB2 PD T2 slice
xslice3 VDD VSS VINP VINN REFP3 REFN3 PHI1 PHI2 PHI1EB STB IB3 PD T3 slice
.ends slice_row
