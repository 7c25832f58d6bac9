* an NMOS whose body is VDD, which the N row cannot hold
.subckt body A A_N Y Y_N VBN VDD VSS
XM1 Y_N A VSS VDD sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 Y A_N VSS VDD sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM3 VSS VBN VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
.ends body
