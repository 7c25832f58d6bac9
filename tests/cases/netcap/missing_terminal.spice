* a capacitor with one net
.subckt pair Y VDD VSS
C1 Y VDD 2f
C2 Y 3f
.ends pair
