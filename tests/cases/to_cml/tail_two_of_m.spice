* cmos_to_cml_1 with its tail as two devices, one of eight fingers and one of three fingers at m=2
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
XM10A tail VBN VSS VSS sg13_lv_nmos w=21.76u l=0.13u ng=8 m=1
XM10B VSS VBN tail VSS sg13_lv_nmos w=8.16u l=0.13u ng=3 m=2
.ends cmos_to_cml_1
