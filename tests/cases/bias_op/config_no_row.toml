# Project configuration that holds row_far_tail but not converter_row_tail

[[spec]]
name = "row_far_tail"
figure = "row.far_tail_ua"
min = 340
max = 460
unit = "uA"
