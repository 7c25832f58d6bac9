* missing ends: the subcircuit is never closed
.subckt bad_ends A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XR1 VDD Y VDD rppd w=1u l=3.4u
