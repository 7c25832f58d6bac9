* *@ mirror with two instance names on one line
.subckt both A1 A1_N A2 A2_N VBN VDD VSS
*@ mirror X1 X2
X1 A1 A1_N VBN VDD VSS cml_term_50
X2 A2 A2_N VBN VDD VSS cml_term_50
.ends both
