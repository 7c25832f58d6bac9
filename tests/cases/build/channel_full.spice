* four overlapping nets at 1 mA that join both rows, so that none can be joined over a row: the pairs
* of P and Q need nine of the six channel tracks at one place
*@ current P 1m
*@ current P_N 1m
*@ current Q 1m
*@ current Q_N 1m
.subckt crowd A A_N P P_N Q Q_N VBN VDD VSS
XM1 P_N A Q VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XM2 P A_N Q_N VSS sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XR1 VDD P_N VDD rppd w=2u l=2u m=1 b=0
XR2 VDD P VDD rppd w=2u l=2u m=1 b=0
XR3 VDD Q_N VDD rppd w=2u l=2u m=1 b=0
XR4 VDD Q VDD rppd w=2u l=2u m=1 b=0
.ends crowd
