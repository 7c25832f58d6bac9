* *@ feed names an instance that the array does not hold
.subckt lost A1 A1_N A2 A2_N VBN VDD VSS
*@ feed X3
X1 A1 A1_N VBN VDD VSS cml_term_50
X2 A2 A2_N VBN VDD VSS cml_term_50
.ends lost
