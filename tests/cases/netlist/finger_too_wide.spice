* finger too wide: XM1 has w=6u in two fingers, 3 um each, against a 2.72 um N row
.subckt bad_finger A Y VDD VSS
XR1 VDD Y VDD rppd w=1u l=3.4u
XM1 Y A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
.ends bad_finger
