* pininfo twice: port A is given a direction on both *.PININFO lines
.SUBCKT bad_pininfo_twice Y A VDD VSS
*.PININFO A:I Y:O
*.PININFO VDD:B VSS:B A:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
