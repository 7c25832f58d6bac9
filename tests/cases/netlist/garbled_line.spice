* garbled line: XM1 has w= with no value
.subckt bad_line A Y VDD VSS
XR1 VDD Y VDD rppd w=1u l=3.4u
XM1 Y A VSS VSS sg13_lv_nmos w= l=0.13u ng=1
.ends bad_line
