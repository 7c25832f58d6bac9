* cml_to_cmos_1 beside its mirror image
* An array of abutted slices, drawn by spandiff build to show that the cell abuts.
.subckt cml_to_cmos_1_x2m A1 A1_N Y1 A2 A2_N Y2 VBN VDD VSS
*@ mirror X2
X1 A1 A1_N Y1 VBN VDD VSS cml_to_cmos_1
X2 A2 A2_N Y2 VBN VDD VSS cml_to_cmos_1
.ends cml_to_cmos_1_x2m
