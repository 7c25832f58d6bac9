* *@ feed given for both slices
.subckt fed A1 A1_N A2 A2_N VBN VDD VSS
*@ feed X1
*@ feed X2
X1 A1 A1_N VBN VDD VSS cml_term_50
X2 A2 A2_N VBN VDD VSS cml_term_50
.ends fed
