* an N row of exactly 60.00 um with its margins, the 125 sites of frame.max_sites
.subckt limit Y A B VBN VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=40u l=1.04u ng=40 m=1
XM2 Y B VSS VSS sg13_lv_nmos w=1u l=0.22u ng=1 m=1
.ends limit
