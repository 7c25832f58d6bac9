* m rppd: MR1 is an M line for rppd, which is not a MOS device
.SUBCKT bad_m_device Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MR1 VDD Y VDD rppd m=1 w=1.00u l=3.40u
.ENDS
