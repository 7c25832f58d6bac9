* cmos_to_cml_1, first form with an input inverter and a driver, kept for the study
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
XM1 D_N A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XM2 D_N A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 D D_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XM4 D D_N VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XM5 P_N D ptail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 P D_N ptail VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM7 ptail VBN VSS VSS sg13_lv_nmos w=21.76u l=0.13u ng=8 m=1
XR1 VDD P_N VDD rppd w=0.5u l=5u m=1 b=0
XR2 VDD P VDD rppd w=0.5u l=5u m=1 b=0
XM8 Y_N P tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM9 Y P_N tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM10 tail VBN VSS VSS sg13_lv_nmos w=38.08u l=0.13u ng=14 m=1
XR3 VDD Y_N VDD rppd w=0.5u l=4u m=1 b=0
XR4 VDD Y VDD rppd w=0.5u l=4u m=1 b=0
.ends cmos_to_cml_1
