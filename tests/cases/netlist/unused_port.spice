* unused port: VBN is a port that no device touches
.subckt bad_port A Y VBN VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XR1 VDD Y VDD rppd w=1u l=3.4u
.ends bad_port
