# Rule blocks in a subfolder

-> do
    Via3.drc(enclosed(Metal3, projection) < 0.05.um)
end.().output("V3.c1", "Min. Metal3 endcap enclosure of Via3 = 0.05")
-> do
    Via1.drc(enclosed(Metal2, projection) < 0.05.um)
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    Via2.ext_enclosed(Metal3, 0.045.um)
end.().output("M3.c", "Min. Metal3 enclosure of Via2 = 0.045")
-> do
    Via3.ext_enclosed(Metal4, 0.05.um)
end.().output("M4.c", "Min. Metal4 enclosure of Via3 = 0.05")
