* an rppd among the slices of an array
.subckt loaded A A_N VBN VDD VSS
X1 A A_N VBN VDD VSS cml_term_50
R1 VDD A rppd w=1u l=1u m=1 b=0
.ends loaded
