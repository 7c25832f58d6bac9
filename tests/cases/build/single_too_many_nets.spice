* three single-ended NMOS in a ring of 1 mA nets, each net on three tracks, so that some device
* has all three nets above it: nine tracks at one place, which the channel and the N row hold together
*@ current P 1m
*@ current Q 1m
*@ current R 1m
.subckt ring P Q R A B C VBN VDD VSS
XM1 P A Q VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM2 Q B R VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM3 R C P VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
.ends ring
