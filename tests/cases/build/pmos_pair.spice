* a PMOS pair with NMOS loads, to draw the P row primitive
.subckt ppair A A_N Y Y_N PB VBN VDD VSS
XM1 Y_N A tail VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM2 Y A_N tail VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM3 tail PB VDD VDD sg13_lv_pmos w=2u l=0.3u ng=2 m=1
XM4 Y_N VBN VSS VSS sg13_lv_nmos w=1u l=0.3u ng=2 m=1
XM5 Y VBN VSS VSS sg13_lv_nmos w=1u l=0.3u ng=2 m=1
.ends ppair
