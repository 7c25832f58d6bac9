* a 2.275 um rppd, one grid step too wide to lie across the 2.67 um P row, and 2 um long, which with its heads is longer than the 2.64 um along it
.subckt wide A A_N Y Y_N VBN VDD VSS
XM1 Y_N A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM3 VSS VBN VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
XR1 VDD Y_N VDD rppd w=2.275u l=2u m=1 b=0
XR2 VDD Y VDD rppd w=2.275u l=2u m=1 b=0
.ends wide
