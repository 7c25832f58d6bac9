* cmos_to_cml_1 with its tail gate on the pre-stage tail net, so no tail on VBN
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
XM8 Y_N P tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM9 Y P_N tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM10 tail ptail VSS VSS sg13_lv_nmos w=38.08u l=0.13u ng=14 m=1
XR3 VDD Y_N VDD rppd w=0.5u l=4u m=1 b=0
XR4 VDD Y VDD rppd w=0.5u l=4u m=1 b=0
.ends cmos_to_cml_1
