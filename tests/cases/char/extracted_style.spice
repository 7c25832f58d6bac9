* cml_buf_1, extracted style, two tail fingers
.subckt cml_buf_1 A A_N Y Y_N VBN VDD VSS
X0 Y VDD VDD rppd l=3.255u w=1u
X1 tail A Y_N VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 tail VBN VSS VSS sg13_lv_nmos ad=0.5168p pd=3.1u as=0.5168p ps=3.1u w=2.72u l=0.3u pre_layout=0
X3 VSS VBN tail VSS sg13_lv_nmos ad=0.5168p pd=3.1u
+ as=0.5168p ps=3.1u w=2.72u l=0.3u pre_layout=0
X4 tail A_N Y VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 VDD Y_N VDD rppd l=3.255u w=1u
Cw0 A VBN 1.0215e-16
.ends cml_buf_1
