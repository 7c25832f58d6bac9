* a CMOS-to-CML stage: two inverters give both phases of D to a pair with its tail and rppd loads.
* In this instance order, every placement needed eight channel tracks at one place while the tail
* had to rise into the channel; joined over the N row, it needs none
*@ current Y 460u
*@ current Y_N 460u
*@ current tail 460u
.subckt stage D Y Y_N VBN VDD VSS
XR2 VDD Y VDD rppd w=1u l=3.255u m=1 b=0
XMN1 P_N D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XR1 VDD Y_N VDD rppd w=1u l=3.255u m=1 b=0
XM1 Y_N P tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM3 tail VBN VSS VSS sg13_lv_nmos w=76.16u l=0.13u ng=28 m=1
XM2 Y P_N tail VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XMN2 P P_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP2 P P_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMP1 P_N D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends stage
