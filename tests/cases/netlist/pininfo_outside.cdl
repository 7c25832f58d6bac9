* pininfo outside: the *.PININFO line comes before the .SUBCKT line
*.PININFO A:I Y:O VDD:B VSS:B
.SUBCKT bad_pininfo_place Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
