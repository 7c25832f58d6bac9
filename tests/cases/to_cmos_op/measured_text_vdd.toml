# Measured corners with the supply given as text

[[corner]]
name = "fast_1p32V_m40C"
process = "ff"
vdd = "1.32"
temp = -40
res = "bcs"
