run = "a signoff run"
[extracted]
XMN1 = { w = 2.0, l = 0.5, ng = 1 }
XMN2 = { w = 2.0, l = 0.5, ng = 1 }
XMNS = { w = 6.0, l = 0.5, ng = 3 }
XR1 = { w = 0.5, l = 13.501 }

[[tail]]
row = "buf_tail"
corner = "slow_1p08V_125C"
ua = 375.5

[[tail]]
row = "converter_row_tail"
corner = "slow_1p08V_125C"
ua = 345.5

