* cml_term_50 beside its mirror image
* An array of abutted slices, drawn by spandiff build to show that the cell abuts.
.subckt cml_term_50_x2m A1 A1_N A2 A2_N VBN VDD VSS
*@ mirror X2
X1 A1 A1_N VBN VDD VSS cml_term_50
X2 A2 A2_N VBN VDD VSS cml_term_50
.ends cml_term_50_x2m
