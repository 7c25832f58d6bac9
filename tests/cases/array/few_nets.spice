* a slice that ties four nets to the five ports of cml_term_50
.subckt few A VBN VDD VSS
X1 A VBN VDD VSS cml_term_50
.ends few
