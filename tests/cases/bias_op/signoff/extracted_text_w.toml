run = "a signoff run"
[extracted]
XR1 = { w = "0.5u", l = 13.5 }

[[tail]]
row = "buf_tail"
corner = "slow_1p08V_125C"
ua = 375.5

[[tail]]
row = "converter_row_tail"
corner = "slow_1p08V_125C"
ua = 345.5

