* three NMOS in a ring of 2.4 mA nets, each on six tracks, joined only in the N row: some device has
* all three nets above it, and they need eighteen tracks there, more than the channel's six and
* the seven over the N row
*@ current P 2.4m
*@ current Q 2.4m
*@ current R 2.4m
.subckt ring P Q R A B C VBN VDD VSS
XM1 P A Q VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XM2 Q B R VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XM3 R C P VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
.ends ring
