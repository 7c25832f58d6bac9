* small_ref
.subckt small_ref VBN VDD VSS
XMP1 pg pg VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 m=1
XMP2 nb pg sp VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XR1 VDD sp VDD rppd w=0.5u l=12u m=1 b=0
XMN1 nb nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMN2 pg nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMN3 VBN nb VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends small_ref
