[cell]
name = "mim_small_unit"
kit = "ihp-sg13g2"
ports = ["A", "B", "C"]

[[instance]]
name = "X1"
primitive = "mim_array"
slot = [0, 0]
parameters = { w = 2.39, l = 10.0, columns = 4, rows = 4 }
pins = { A = "A", B = "B", C = "C" }
