* an inverter beside a PMOS whose gate and drain are on VBN, so that VBN has P-row terminals
.subckt pgate Y A VBN VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP1 VBN VBN VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
.ends pgate
