# Rule table whose M2.b lacks its kind

grid = 0.005

[rule."M2.b"]
deck = "Mn_b"
value = 0.21
source = "SG13G2 Main DRC Rules, Metal2"

[current."Metal2"]
value = 2.0
unit = "mA/um"
source = "SG13G2 Process Specification, Rev. 1.2, 2.15 (JMAXM2)"
