# Rule table with a width of zero

grid = 0.005

[rule."M2.a"]
deck = "Mn_a"
value = 0.0
kind = "width"
source = "SG13G2 Main DRC Rules, Metal2"

[current."Metal2"]
value = 2.0
unit = "mA/um"
source = "SG13G2 Process Specification, Rev. 1.2, 2.15 (JMAXM2)"
