[[corner]
name = "fast_1p32V_m40C"
