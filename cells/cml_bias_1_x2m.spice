* cml_bias_1 beside its mirror image
* An array of abutted slices, drawn by spandiff build to show that the cell abuts.
.subckt cml_bias_1_x2m VBN VDD VSS
*@ mirror X2
X1 VBN VDD VSS cml_bias_1
X2 VBN VDD VSS cml_bias_1
.ends cml_bias_1_x2m
