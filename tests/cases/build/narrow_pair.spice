* narrow devices sharing a source net in the N row: a 0.42 um finger holds one diffusion contact,
* so its source and drain columns keep that contact each instead of splitting
.subckt narrow_pair A B Y Z VBN VDD VSS
MN1 Y A S VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN2 Z B S VSS sg13_lv_nmos w=420.00n l=130.00n ng=1
MN3 S VBN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ends
