# Rule table whose M2.c1 names an empty literal

grid = 0.005

[rule."M2.c1"]
literal = ""
value = 0.05
kind = "enclosure"
source = "SG13G2 Extra DRC Rules, M2.c1"

[current."Metal2"]
value = 2.0
unit = "mA/um"
source = "SG13G2 Process Specification, Rev. 1.2, 2.15 (JMAXM2)"
