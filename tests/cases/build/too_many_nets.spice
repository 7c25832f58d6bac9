* four overlapping pairs of signal nets at 1 mA; Q and Q_N stay in the N row and may be joined over it,
* but P reaches its track from both rows at one place, where one Via1 cut would carry 0.42 mA
*@ current P 1m
*@ current P_N 1m
*@ current Q 1m
*@ current Q_N 1m
.subckt many A A_N P P_N Q Q_N VBN VDD VSS
XM1 P_N A Q VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM2 P A_N Q_N VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM3 Q VBN P VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM4 Q_N VBN P_N VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XR1 VDD P_N VDD rppd w=2u l=2u m=1 b=0
XR2 VDD P VDD rppd w=2u l=2u m=1 b=0
.ends many
