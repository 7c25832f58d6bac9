* capacitors on Y with SPICE suffixes, a continuation line and a self-capacitor
.subckt sums A Y VBN VDD VSS
XM1 Y A tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
C1 Y VDD 1.5f
C2 VSS Y 0.002p
C3 Y tail 3E-6N
C4 Y A 4e-9u
C5 A_N Y 5e-12m
C6 Y VBN 6e-21MEG
C7 Y
+ VDD 7e-15
C8 Y Y 8f
C9 VDD VSS 1p
.ends sums
