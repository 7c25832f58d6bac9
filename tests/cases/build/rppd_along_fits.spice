* a 2.275 um rppd along the P row, 1.78 um long, the longest whose heads and SalBlock and pSD
* margins fit the 2.64 um from the gate pads to the top of the row's Activ
.subckt along A A_N Y Y_N VBN VDD VSS
XM1 Y_N A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM2 Y A_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM3 VSS VBN VSS VSS sg13_lv_nmos w=2u l=0.3u ng=2 m=1
XR1 VDD Y_N VDD rppd w=2.275u l=1.78u m=1 b=0
XR2 Y VDD VDD rppd w=2.275u l=1.78u m=1 b=0
.ends along
