* cml_buf_1 with a parameter that has no value
.subckt cml_buf_1 A A_N Y Y_N VBN VDD VSS
XR1 VDD Y_N VDD rppd w=1u l 3.255u
.ends cml_buf_1
