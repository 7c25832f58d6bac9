* a slice of a cell that the library does not hold
.subckt unknown A A_N VBN VDD VSS
X1 A A_N VBN VDD VSS cml_missing
.ends unknown
