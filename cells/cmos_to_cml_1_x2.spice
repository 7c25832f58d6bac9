* cmos_to_cml_1 beside itself
* An array of abutted slices, drawn by spandiff build to show that the cell abuts.
.subckt cmos_to_cml_1_x2 A1 Y1 Y1_N A2 Y2 Y2_N VBN VDD VSS
X1 A1 Y1 Y1_N VBN VDD VSS cmos_to_cml_1
X2 A2 Y2 Y2_N VBN VDD VSS cmos_to_cml_1
.ends cmos_to_cml_1_x2
