* good cdl: good.spice in the kit's CDL form, with M lines, kit units and pin directions (VBN has none)
*@ current tail 200u
*@ current VDD 0.25m
.SUBCKT pair_test INP INN OUTP OUTN VBN VDD VSS
*.PININFO INP:I INN:I OUTP:O
*.PININFO OUTN:O VDD:B VSS:B
MM1 OUTN INP tail VSS sg13_lv_nmos m=1 w=4.00u l=130.00n ng=2
MM2 OUTP INN tail VSS SG13_LV_NMOS M=1 W=4000.00N L=0.13U NG=2
MM3 tail VBN VSS VSS sg13_lv_nmos m=1 w=10.80u l=300.00n ng=4
MM4 OUTN OUTN VDD VDD sg13_lv_pmos m=1 w=2.50u l=130.00n ng=1
MM5 OUTP OUTP VDD VDD sg13_lv_pmos
+ m=1 w=2.5e-6 l=1.3e-7 ng=1
XR1 OUTP OUTN VDD rppd w=1u l=3.4u m=1 b=0
.ENDS
