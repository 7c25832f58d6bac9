* a PMOS source follower with its drain on VSS, which the P row cannot reach
.subckt follower Y A VBN VDD VSS
XM1 Y VBN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XM2 VSS A Y VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends follower
