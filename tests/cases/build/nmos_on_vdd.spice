* an NMOS source follower with its drain on VDD, which the N row cannot reach
.subckt follower Y A VBN VDD VSS
XM1 VDD A Y VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 Y VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends follower
