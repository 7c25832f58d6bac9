* one subcircuit defined twice
.subckt pair Y VDD VSS
C1 Y VDD 2f
.ends pair
.subckt pair Y VDD VSS
C2 VSS Y 3f
.ends pair
