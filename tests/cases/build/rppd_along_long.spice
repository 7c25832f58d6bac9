* a 2.275 um rppd along the P row, 1.785 um long, one grid step past the longest that fits
.subckt long A A_N Y Y_N VBN VDD VSS
XM1 Y_N A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM3 VSS VBN VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
XR1 VDD Y_N VDD rppd w=2.275u l=1.785u m=1 b=0
XR2 VDD Y VDD rppd w=2.275u l=1.785u m=1 b=0
.ends long
