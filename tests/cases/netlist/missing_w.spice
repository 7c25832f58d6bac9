* missing w: XM2 gives l and ng but no width
.subckt bad_width A Y VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 Y A VDD VDD sg13_lv_pmos l=0.13u ng=1
.ends bad_width
