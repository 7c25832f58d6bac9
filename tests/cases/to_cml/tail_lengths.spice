* cmos_to_cml_1, extracted style, one tail finger longer than the others
.subckt cmos_to_cml_1 A Y Y_N VBN VDD VSS
X0 VSS VBN ptail VSS sg13_lv_nmos ad=0.5168p pd=3.1u as=0.5168p ps=3.1u w=2.72u l=0.13u pre_layout=0
X3 Y p_n tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 VSS VBN tail VSS sg13_lv_nmos ad=0.5168p pd=3.1u as=0.5168p ps=3.1u w=2.72u l=0.13u pre_layout=0
X5 tail VBN VSS VSS sg13_lv_nmos ad=0.5168p pd=3.1u as=0.5168p ps=3.1u w=2.72u l=0.13u pre_layout=0
X6 tail VBN VSS VSS sg13_lv_nmos ad=0.5168p pd=3.1u
+ as=0.9248p ps=6.12u w=2.72u l=0.13u pre_layout=0
X8 VSS VBN tail VSS sg13_lv_nmos ad=0.5168p pd=3.1u as=0.5168p ps=3.1u w=2.72u l=0.26u pre_layout=0
X20 Y VDD VDD rppd l=4u w=0.5u
X21 VDD Y_N VDD rppd l=4u w=0.5u
X33 Y_N p tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
Cw0 tail VSS 1.2e-15
.ends cmos_to_cml_1
