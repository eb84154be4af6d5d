# An rppd row of no units
[cell]
name = "res_zero_units"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "VSS"]

[[instance]]
name = "R1"
primitive = "resistor"
slot = [0, 0]
parameters = { kind = "rppd", w = 1.0, l = 4.0, bends = 0, units = 0 }
pins = { PLUS = "PLUS", MINUS = "MINUS", B = "VSS" }
