# Measured corners with a corner whose table is not closed

[[corner]
name = "fast_1p32V_m40C"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
