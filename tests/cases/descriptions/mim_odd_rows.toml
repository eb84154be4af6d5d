[cell]
name = "mim_odd_rows"
kit = "ihp-sg13g2"
ports = ["A", "B", "C"]

[[instance]]
name = "X1"
primitive = "mim_array"
slot = [0, 0]
parameters = { w = 10.0, l = 10.0, columns = 4, rows = 5 }
pins = { A = "A", B = "B", C = "C" }
