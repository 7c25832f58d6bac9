run = "the signoff run at the measured corners before commit 320ce87"
[extracted]
XMN1 = { w = 2.0, l = 0.5, ng = 1 }
XMN2 = { w = 2.0, l = 0.5, ng = 1 }
XMNS = { w = 6.0, l = 0.5, ng = 3 }
XR1 = { w = 0.5, l = 13.5 }

[[tail]]
row = "buf_tail"
corner = "typ_1p20V_25C"
ua = 399.2

[[tail]]
row = "buf_tail"
corner = "slow_1p08V_125C"
ua = 375.5

[[tail]]
row = "buf_tail"
corner = "fast_1p32V_m40C"
ua = 455.8

[[tail]]
row = "bias_tail"
corner = "fast_1p32V_m40C"
ua = 456.2

[[tail]]
row = "converter_row_tail"
corner = "slow_1p08V_125C"
ua = 345.5

[[tail]]
row = "row_far_tail"
corner = "slow_1p08V_125C"
ua = 364.9
