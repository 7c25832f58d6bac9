* an X line that names its cell and no nets
.subckt short A A_N VBN VDD VSS
X1 cml_term_50
.ends short
