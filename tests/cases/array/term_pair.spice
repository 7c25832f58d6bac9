* cml_term_50 beside its mirror image, with the supplies labelled on the mirrored slice only
.subckt term_pair A1 A1_N A2 A2_N VBN VDD VSS
*@ mirror X2
*@ feed X2
X1 A1 A1_N VBN VDD VSS cml_term_50
X2 A2 A2_N VBN VDD VSS cml_term_50
.ends term_pair
