* cml_buf_1
*@ current Y 460u
*@ current Y_N 460u
*@ current tail 460u
.subckt cml_buf_1 A A_N Y Y_N VBN VDD VSS
XM1 Y_N A tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 Y A_N tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM3 tail VBN VSS VSS sg13_lv_nmos w=76.16u l=0.13u ng=28 m=1
XR1 VDD Y_N VDD rppd w=1u l=3.255u m=1 b=0
XR2 VDD Y VDD rppd w=1u l=3.255u m=1 b=0
.ends cml_buf_1
