* a capacitor of negative value
.subckt pair Y VDD VSS
C1 Y VDD 2f
C2 VSS Y -3f
.ends pair
