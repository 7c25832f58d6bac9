* cml_bias_1
*@ current D 200u
*@ current T 150u
*@ dead nb VSS
*@ dead pg VDD
.subckt cml_bias_1 VBN VDD VSS
* Reference
XMP1 pg pg VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 m=1
XMP2 nb pg sp VDD sg13_lv_pmos w=20u l=0.5u ng=8 m=1
XR1 VDD sp VDD rppd w=0.5u l=12.8u m=1 b=0
XMN1 nb nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XMN2 pg nb VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
* Start-up
XMS2 x x VDD VDD sg13_lv_pmos w=0.3u l=6u ng=1 m=1
XMS1 pg x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS3 x nb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* Replica of a pair half on a quarter tail, and the reference branch
XMPH h nb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRL VDD D VDD rppd w=0.5u l=4.5u m=1 b=0
XMNP D h T VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNT T VBN VSS VSS sg13_lv_nmos w=19.04u l=0.13u ng=7 m=1
XMNQ D h TR VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNS TR nb VSS VSS sg13_lv_nmos w=6u l=1u ng=3 m=1
* Amplifier driving VBN
XMPT s pg VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1
XMPA a T s VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMPB VBN TR s VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMNA a a VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XMNB VBN a VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* Decoupling
XMCD VSS VBN VSS VSS sg13_lv_nmos w=13.6u l=2.5u ng=5 m=1
.ends cml_bias_1
