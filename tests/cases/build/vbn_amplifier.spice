* a single-ended cell of 19 devices whose amplifier drives VBN from the P row
.subckt vbn_amplifier VBN VDD VSS
XMP1 pg pg VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMP2 nb pg sp VDD sg13_lv_pmos w=8u l=0.5u ng=4 m=1
XR1 VDD sp VDD rppd w=0.5u l=5u m=1 b=0
XMP3 D pg VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMPH h nb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMS2 x x VDD VDD sg13_lv_pmos w=0.3u l=5u ng=1 m=1
XMPA m m VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMPB VBN m VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XRS D pg VDD rppd w=0.5u l=4u m=1 b=0
XMN1 nb nb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMN2 pg nb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMS1 pg x VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMS3 x nb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNP D h T VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMNT T VBN VSS VSS sg13_lv_nmos w=16.32u l=0.3u ng=6 m=1
XMNA m D c VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMNB VBN pg c VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMNC c nb VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMCD VSS VBN VSS VSS sg13_lv_nmos w=13.6u l=2.5u ng=5 m=1
.ends vbn_amplifier
