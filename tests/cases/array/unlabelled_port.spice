* a port of the array that no slice ties to
.subckt spare A A_N B VBN VDD VSS
X1 A A_N VBN VDD VSS cml_term_50
.ends spare
