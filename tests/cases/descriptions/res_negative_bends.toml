# An rppd unit with a negative bend count
[cell]
name = "res_negative_bends"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "VSS"]

[[instance]]
name = "R1"
primitive = "resistor"
slot = [0, 0]
parameters = { kind = "rppd", w = 1.0, l = 4.0, bends = -1, units = 4 }
pins = { PLUS = "PLUS", MINUS = "MINUS", B = "VSS" }
