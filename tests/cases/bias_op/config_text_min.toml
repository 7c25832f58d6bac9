# Project configuration whose converter_row_tail gives its floor as text

[[spec]]
name = "row_far_tail"
figure = "row.far_tail_ua"
min = 340
max = 460
unit = "uA"

[[spec]]
name = "converter_row_tail"
figure = "converter_row.tail_ua"
min = "340"
max = 460
unit = "uA"
