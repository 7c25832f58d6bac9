* an array without a slice
.subckt empty VBN VDD VSS
.ends empty
