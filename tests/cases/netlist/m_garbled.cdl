* m garbled: MP0 has lost its bulk pin, so the model name sits in the fourth place
.SUBCKT bad_m_line Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
