* a CMOS NAND gate sized as the kit's sg13g2_nand2_1, with the VBN port of the template
.subckt cmos_nand2_1 Y A B VBN VDD VSS
XMP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 net1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMN0 Y A net1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends cmos_nand2_1
