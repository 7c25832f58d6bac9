# Two area budgets for cml_to_cmos_1

[[goal]]
figure = "cml_to_cmos_1.area_um2"
max = 200

[[goal]]
figure = "cml_to_cmos_1.area_um2"
max = 220
