# Project configuration whose row windows differ from that of buf_tail

[[spec]]
name = "row_far_tail"
figure = "row.far_tail_ua"
min = 350
max = 450
unit = "uA"

[[spec]]
name = "converter_row_tail"
figure = "converter_row.tail_ua"
min = 330
max = 460
unit = "uA"
