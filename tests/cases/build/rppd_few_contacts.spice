* 650 uA through a 0.6 um rppd, whose heads hold one contact of 0.3 mA
*@ current Y 650u
*@ current Y_N 650u
.subckt few A A_N Y Y_N VBN VDD VSS
XM1 Y_N A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM3 VSS VBN VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
XR1 VDD Y_N VDD rppd w=0.6u l=2u m=1 b=0
XR2 VDD Y VDD rppd w=0.6u l=2u m=1 b=0
.ends few
