* current on an unknown net: tail is not a net of this cell
.subckt bad_current A Y VDD VSS
*@ current Y 100u
*@ current tail 100u
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XR1 VDD Y VDD rppd w=1u l=3.4u
.ends bad_current
