* a slice whose A_N is tied to a net that the array does not list as a port
.subckt inner A VBN VDD VSS
X1 A B VBN VDD VSS cml_term_50
.ends inner
