# Rule table without rules

grid = 0.005

[current."Metal2"]
value = 2.0
unit = "mA/um"
source = "SG13G2 Process Specification, Rev. 1.2, 2.15 (JMAXM2)"
