* a ring of three NMOS and a ring of three PMOS, each ring on 1.6 mA nets of four tracks that stay
* in their row: each row holds its ring with the channel, but the two need more than the channel's
* six tracks and the fourteen over both rows together
*@ current P 1.6m
*@ current Q 1.6m
*@ current R 1.6m
*@ current S 1.6m
*@ current T 1.6m
*@ current U 1.6m
.subckt rings P Q R S T U A B C VBN VDD VSS
XM1 P A Q VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XM2 Q B R VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XM3 R C P VSS sg13_lv_nmos w=16u l=0.13u ng=16 m=1
XM4 S A T VDD sg13_lv_pmos w=16u l=0.13u ng=16 m=1
XM5 T B U VDD sg13_lv_pmos w=16u l=0.13u ng=16 m=1
XM6 U C S VDD sg13_lv_pmos w=16u l=0.13u ng=16 m=1
.ends rings
