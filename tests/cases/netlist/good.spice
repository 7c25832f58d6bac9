* good: differential pair with PMOS diode loads, an rppd across the outputs and current directives
*@ current tail 200u
*@ current VDD 0.25m
.subckt pair_test INP INN OUTP OUTN VBN VDD VSS
XM1 OUTN INP tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM2 OUTP INN tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM3 tail VBN VSS VSS sg13_lv_nmos w=10.8u l=0.3u ng=4 m=1
XM4 OUTN OUTN VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
XM5 OUTP OUTP VDD VDD sg13_lv_pmos
+ w=2.5u l=0.13u ng=1 m=1
XR1 OUTP OUTN VDD rppd w=1u l=3.4u m=1 b=0
.ends pair_test
