* cml_to_cmos_1, form with two output inverters, kept for the study
*@ current tail 230u
*@ current D 230u
*@ current O 230u
.subckt cml_to_cmos_1 A A_N Y VBN VDD VSS
* Pair with a PMOS mirror load, whose output O rises when A rises
XM1 O A_N tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 D A tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 tail VBN VSS VSS sg13_lv_nmos w=38.08u l=0.13u ng=14 m=1
XM4 D D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
XM5 O D VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 m=1
* Small first inverter
XM6 N1 O VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 m=1
XM7 N1 O VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
* Output inverter
XM8 Y N1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1
XM9 Y N1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends cml_to_cmos_1
