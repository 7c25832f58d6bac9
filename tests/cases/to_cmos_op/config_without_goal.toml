# Area budgets without one for cml_to_cmos_1

[[goal]]
figure = "cml_buf_1.area_um2"
max = 300
