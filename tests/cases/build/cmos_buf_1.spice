* a CMOS buffer sized as the kit's sg13g2_buf_1, with the VBN port of the template
.subckt cmos_buf_1 X A VBN VDD VSS
XMN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
XMN1 X net1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
.ends cmos_buf_1
