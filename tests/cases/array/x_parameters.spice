* an X line with a parameter after its cell
.subckt sized A A_N VBN VDD VSS
X1 A A_N VBN VDD VSS cml_term_50 m=2
.ends sized
