* a lone NMOS with no mirror partner beside a mirror pair, which stays on the axis
.subckt lone A A_N Y VBN VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM3 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends lone
