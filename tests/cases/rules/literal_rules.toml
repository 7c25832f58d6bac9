# Rule table read against the literal test rule files

grid = 0.005

[rule."M2.c1"]
literal = "M2.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M2.c"]
literal = "M2.c"
value = 0.005
kind = "enclosure"
source = "Literal test rule files"

[rule."M2.d"]
literal = "M2.d"
value = 0.144
kind = "area"
source = "Literal test rule files"

[rule."M1.c"]
literal = "M1.c"
value = 0.0
kind = "enclosure"
source = "Literal test rule files"

[rule."V1.c1"]
literal = "V1.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M3.c1"]
literal = "M3.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M4.c1"]
literal = "M4.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M5.c1"]
literal = "M5.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."V2.c1"]
literal = "V2.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."V4.c1"]
literal = "V4.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M3.c"]
literal = "M3.c"
value = 0.045
kind = "enclosure"
source = "Literal test rule files"

[rule."M4.c"]
literal = "M4.c"
value = 0.045
kind = "enclosure"
source = "Literal test rule files"

[rule."V3.c1"]
literal = "V3.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M1.c1"]
literal = "M1.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[rule."M9.c1"]
literal = "M9.c1"
value = 0.05
kind = "enclosure"
source = "Literal test rule files"

[current."Metal2"]
value = 2.0
unit = "mA/um"
source = "SG13G2 Process Specification, Rev. 1.2, 2.15 (JMAXM2)"
