* 650 uA through a 0.5 um rppd, rated 0.6 mA at 1.2 mA/um
*@ current Y 650u
*@ current Y_N 650u
.subckt narrow A A_N Y Y_N VBN VDD VSS
XM1 Y_N A VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM3 VSS VBN VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
XR1 VDD Y_N VDD rppd w=0.5u l=2u m=1 b=0
XR2 VDD Y VDD rppd w=0.5u l=2u m=1 b=0
.ends narrow
