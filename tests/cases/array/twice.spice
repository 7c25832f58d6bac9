* one instance name on two X lines
.subckt twice A1 A1_N A2 A2_N VBN VDD VSS
X1 A1 A1_N VBN VDD VSS cml_term_50
X1 A2 A2_N VBN VDD VSS cml_term_50
.ends twice
