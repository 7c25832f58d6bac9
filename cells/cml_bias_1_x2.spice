* cml_bias_1 beside itself
* An array of abutted slices, drawn by spandiff build to show that the cell abuts.
.subckt cml_bias_1_x2 VBN VDD VSS
X1 VBN VDD VSS cml_bias_1
X2 VBN VDD VSS cml_bias_1
.ends cml_bias_1_x2
