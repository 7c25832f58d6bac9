* cmos_to_cml_1
*@ current tail 260u
*@ current Y 260u
*@ current Y_N 260u
*@ current ptail 130u
*@ current P 130u
*@ current P_N 130u
*@ current R 200u
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
* Pre-stage: A against the reference R, which sits about 0.3 V below VDD
XM5 P_N A ptail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM6 P R ptail VSS sg13_lv_nmos w=2.72u l=0.13u ng=1 m=1
XM7 ptail VBN VSS VSS sg13_lv_nmos w=21.76u l=0.13u ng=8 m=1
XR1 VDD P_N VDD rppd w=0.5u l=5u m=1 b=0
XR2 VDD P VDD rppd w=0.5u l=5u m=1 b=0
* Reference
XM11 R VBN VSS VSS sg13_lv_nmos w=21.76u l=0.13u ng=8 m=1
XR5 VDD R VDD rppd w=0.5u l=3u m=1 b=0
* Output stage, which drives one cml_buf_1
XM8 Y_N P tail VSS sg13_lv_nmos w=5.44u l=0.13u ng=2 m=1
XM9 Y P_N tail VSS sg13_lv_nmos w=5.44u l=0.13u ng=2 m=1
XM10 tail VBN VSS VSS sg13_lv_nmos w=43.52u l=0.13u ng=16 m=1
XR3 VDD Y_N VDD rppd w=0.5u l=3.6u m=1 b=0
XR4 VDD Y VDD rppd w=0.5u l=3.6u m=1 b=0
.ends cmos_to_cml_1
