# Rule file with bytes that are not UTF-8

-> do
    Via1.drc(enclosed(Metal2) < 0.05.um)
end.().output("M2.c1", "µÿ = 0.05")
