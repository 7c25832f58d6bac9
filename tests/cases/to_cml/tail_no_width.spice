* cmos_to_cml_1 with a tail that has no width
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
XM10 tail VBN VSS VSS sg13_lv_nmos l=0.13u ng=14 m=1
.ends cmos_to_cml_1
