* cml_to_cmos_1 form with A and A_N in the other order
.subckt cml_to_cmos_1 A_N A Y VBN VDD VSS
XM1 O A tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 D A_N tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 tail VBN VSS VSS sg13_lv_nmos w=38.08u l=0.13u ng=14 m=1
XM4 D D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM5 O D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM6 Y O VDD VDD sg13_lv_pmos w=5.61u l=0.13u ng=3 m=1
XM7 Y O VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=1 m=1
.ends cml_to_cmos_1
