* cml_buf_1 with tail fingers of two lengths
.subckt cml_buf_1 A A_N Y Y_N VBN VDD VSS
XM3 tail VBN VSS VSS sg13_lv_nmos w=65.28u l=0.3u ng=24 m=1
XM4 tail VBN VSS VSS sg13_lv_nmos w=65.28u l=0.13u ng=24 m=1
XR1 VDD Y_N VDD rppd w=1u l=3.255u m=1 b=0
XR2 VDD Y VDD rppd w=1u l=3.255u m=1 b=0
.ends cml_buf_1
