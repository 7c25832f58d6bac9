* two capacitors of unequal value on Y, the larger first
.subckt pair Y VDD VSS
C2 VSS Y 3f
C1 Y VDD 2f
C3 VDD VSS 10f
.ends pair
