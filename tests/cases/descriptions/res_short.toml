# An rsil unit 5 nm shorter than the kit's least length
[cell]
name = "res_short"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "VSS"]

[[instance]]
name = "R1"
primitive = "resistor"
slot = [0, 0]
parameters = { kind = "rsil", w = 1.0, l = 0.495, bends = 0, units = 4 }
pins = { PLUS = "PLUS", MINUS = "MINUS", B = "VSS" }
