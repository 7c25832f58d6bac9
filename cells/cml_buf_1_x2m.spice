* cml_buf_1 beside its mirror image
* An array of abutted slices, drawn by spandiff build to show that the cell abuts.
.subckt cml_buf_1_x2m A1 A1_N Y1 Y1_N A2 A2_N Y2 Y2_N VBN VDD VSS
*@ mirror X2
X1 A1 A1_N Y1 Y1_N VBN VDD VSS cml_buf_1
X2 A2 A2_N Y2 Y2_N VBN VDD VSS cml_buf_1
.ends cml_buf_1_x2m
