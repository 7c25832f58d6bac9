# Rule table without current ratings

grid = 0.005

[rule."M2.b"]
deck = "Mn_b"
value = 0.21
kind = "space"
source = "SG13G2 Main DRC Rules, Metal2"
