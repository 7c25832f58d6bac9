* a slice that ties six nets to the five ports of cml_term_50
.subckt many A A_N B VBN VDD VSS
X1 A A_N B VBN VDD VSS cml_term_50
.ends many
