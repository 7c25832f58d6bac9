* unknown device: XM2 names nmos_lv, which is not sg13_lv_nmos, sg13_lv_pmos or rppd
.subckt bad_device A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 Y A VDD VDD nmos_lv w=2u l=0.13u ng=1
.ends bad_device
