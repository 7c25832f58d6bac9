* Stand-in for the kit cell sg13g2_buf_1 with its ports only, for runs with a stand-in ngspice
.subckt sg13g2_buf_1 X A VDD VSS
XN1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends sg13g2_buf_1
