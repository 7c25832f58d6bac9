* cml_buf_1 in the extracted form, with unequal capacitors on each output in opposite orders
.subckt cml_buf_1 A A_N Y Y_N VBN VDD VSS
X0 Y VDD VDD rppd l=3.255u w=1u
X1 tail A Y_N VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 tail VBN VSS VSS sg13_lv_nmos ad=0.5168p pd=3.1u as=0.5168p ps=3.1u w=2.72u l=0.3u pre_layout=0
X3 tail A_N Y VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 VDD Y_N VDD rppd l=3.255u w=1u
Cw0 Y tail 2e-15
Cw1 VDD Y 3e-15
Cw2 Y_N tail 3e-15
Cw3 VDD Y_N 2e-15
Cw4 Y Y_N 1e-15
Rfloat0 tail 0 1e15
.ends cml_buf_1
