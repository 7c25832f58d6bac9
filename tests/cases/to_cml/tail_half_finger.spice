* cmos_to_cml_1 with a tail of 2.5 fingers
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
XM10 tail VBN VSS VSS sg13_lv_nmos w=6.8u l=0.13u ng=2.5 m=1
.ends cmos_to_cml_1
