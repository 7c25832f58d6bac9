* a capacitor value that does not parse
.subckt pair Y VDD VSS
C1 Y VDD 2f
C2 VSS Y 3x
.ends pair
