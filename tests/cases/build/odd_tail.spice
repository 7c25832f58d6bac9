* a pair whose tail has an odd number of fingers, which stays centred
.subckt odd_tail A A_N Y Y_N VBN VDD VSS
*@ current Y 200u
*@ current Y_N 200u
*@ current tail 200u
XM1 Y_N A tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 Y A_N tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 tail VBN VSS VSS sg13_lv_nmos w=8.16u l=0.13u ng=3 m=1
XR1 VDD Y_N VDD rppd w=1u l=3u m=1 b=0
XR2 VDD Y VDD rppd w=1u l=3u m=1 b=0
.ends odd_tail
