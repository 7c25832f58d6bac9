kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "nokit_corner"
process = "nokit"
vdd = 1.2
temp = 25

[[spec]]
name = "buf_swing"
figure = "buf.swing_v"
min = 0.34
max = 0.46

[[spec]]
name = "buf_tail"
figure = "buf.tail_ua"
min = 340
max = 460
