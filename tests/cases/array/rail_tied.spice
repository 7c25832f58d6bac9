* a second slice whose VDD rail is tied to a net of its own
.subckt tied A1 A1_N A2 A2_N VBN VDD VDD2 VSS
X1 A1 A1_N VBN VDD VSS cml_term_50
X2 A2 A2_N VBN VDD2 VSS cml_term_50
.ends tied
