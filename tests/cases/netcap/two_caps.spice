* two capacitors of unequal value on Y, the smaller first
.subckt pair Y VDD VSS
C1 Y VDD 2f
C2 VSS Y 3f
C3 VDD VSS 10f
.ends pair
