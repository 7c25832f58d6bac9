# Area budget of cml_to_cmos_1 given as text

[[goal]]
figure = "cml_to_cmos_1.area_um2"
max = "200"
