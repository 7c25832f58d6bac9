* an X line after .ends
.subckt after A A_N VBN VDD VSS
X1 A A_N VBN VDD VSS cml_term_50
.ends after
X2 A A_N VBN VDD VSS cml_term_50
