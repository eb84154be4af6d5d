[cell]
name = "mim_odd_columns"
kit = "ihp-sg13g2"
ports = ["A", "B", "C"]

[[instance]]
name = "X1"
primitive = "mim_array"
slot = [0, 0]
parameters = { w = 10.0, l = 10.0, columns = 3, rows = 4 }
pins = { A = "A", B = "B", C = "C" }
