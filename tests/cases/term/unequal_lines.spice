* cml_term_50 with lines of two sizes, which the calculation from the model values refuses
.subckt cml_term_50 A A_N VBN VDD VSS
XR1 VDD A VDD rppd w=9.5u l=1.485u m=1 b=0
XR2 VDD A_N VDD rppd w=9u l=1.485u m=1 b=0
.ends cml_term_50
