* an array whose .ends is missing
.subckt open A A_N VBN VDD VSS
X1 A A_N VBN VDD VSS cml_term_50
