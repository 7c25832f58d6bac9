* an N row of 60.01 um with its margins, one grid step past the 125 sites (60.00 um) of frame.max_sites
.subckt overflow Y A B VBN VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=40u l=1.04u ng=40 m=1
XM2 Y B VSS VSS sg13_lv_nmos w=1u l=0.225u ng=1 m=1
.ends overflow
