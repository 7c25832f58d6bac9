* a port listed twice on the .subckt line
.subckt doubled A A VBN VDD VSS
X1 A A VBN VDD VSS cml_term_50
.ends doubled
