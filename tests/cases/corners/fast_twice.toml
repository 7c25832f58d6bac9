# the fast corner given twice
[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"

[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.3
temp = -40
res = "bcs"
