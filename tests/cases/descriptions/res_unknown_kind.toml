# A resistor of a kind the library doesn't draw
[cell]
name = "res_unknown_kind"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "VSS"]

[[instance]]
name = "R1"
primitive = "resistor"
slot = [0, 0]
parameters = { kind = "rhigh", w = 1.0, l = 4.0, bends = 0, units = 4 }
pins = { PLUS = "PLUS", MINUS = "MINUS", B = "VSS" }
