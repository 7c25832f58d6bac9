* a cell without the VBN port that every cell of the template has
.subckt novbn A A_N Y Y_N VDD VSS
XM1 Y_N A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XR1 VDD Y_N VDD rppd w=1u l=2u m=1 b=0
XR2 VDD Y VDD rppd w=1u l=2u m=1 b=0
.ends novbn
