# Rule blocks for the literal reader

-> do
    Via1.drc(if_any(!rectangles, (enclosed(Metal2, projection, whole_edges) < 0.05.um)))
end.().output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
-> do
    Via1.ext_enclosed(Metal2, 0.005.um, max_angle: 180)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
-> do
    Metal2.ext_with_area([["<", 0.144.um2]])
end.().output("M2.d", "Min. Metal2 area (um2) = 0.144")
-> do
    Cont.ext_not(Metal1)
end.().output("M1.c", "Min. Metal1 enclosure of Cont = 0.00")
-> do
    Via1.drc(enclosed(Metal1, projection) < 0.0.5.um)
end.().output("V1.c1", "Min. Metal1 endcap enclosure of Via1 = 0.05")
-> do
    Via2.drc(if_any(enclosed(Metal3) < 0.05.um, enclosed(Metal3, projection) < 0.06.um))
end.().output("M3.c1", "Min. Metal3 endcap enclosure of Via2 = 0.05")
-> do
    Via3.drc(if_any(enclosed(Metal4) < 0.06.um, enclosed(Metal4, projection) < 0.05.um))
end.().output("M4.c1", "Min. Metal4 endcap enclosure of Via3 = 0.05")
-> (;x) do
    x = Via4.ext_enclosed(Metal5, 0.005.um)
    x.drc(enclosed(Metal5, projection) < 0.05.um)
end.().output("M5.c1", "Min. Metal5 endcap enclosure of Via4 = 0.05")
-> do
    Via2.drc(enclosed(Metal2, projection) < 0.05.um).ext_enclosed(Metal2, 0.005.um)
end.().output("V2.c1", "Min. Metal2 endcap enclosure of Via2 = 0.05")
-> do
    Via2.ext_enclosed(Metal3, 0.05.um)
end.().output("M3.c", "Min. Metal3 enclosure of Via2 = 0.05")
-> do
    Via3.ext_enclosed(Metal4, 0.045.um)
end.().output("M4.c", "Min. Metal4 enclosure of Via3 = 0.045")
-> do
    Via4.drc(if_any(enclosed(Metal4) < 0.05.um, enclosed(Metal4, projection) < 0.05.um))
end.().output("V4.c1", "Min. Metal4 endcap enclosure of Via4 = 0.05")
# -> do
#     Cont.drc(enclosed(Metal1, projection) < 0.05.um)
# end.().output("M1.c1", "Min. Metal1 endcap enclosure of Cont = 0.05")
