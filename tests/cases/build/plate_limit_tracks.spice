* 2.4 mA on Y, what the channel's six tracks carry, from an rppd head in the P row and a drain in the N row
*@ current Y 2.4m
.subckt two Y VBN VDD VSS
XM1 Y VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=8 m=1
XR1 VDD Y VDD rppd w=3.2u l=1u m=1 b=0
.ends two
