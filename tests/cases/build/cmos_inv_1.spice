* a CMOS inverter sized as the kit's sg13g2_inv_1, with the VBN port of the template
.subckt cmos_inv_1 Y A VBN VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends cmos_inv_1
