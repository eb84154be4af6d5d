# An rppd unit 5 nm narrower than the kit's least width
[cell]
name = "res_narrow"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "VSS"]

[[instance]]
name = "R1"
primitive = "resistor"
slot = [0, 0]
parameters = { kind = "rppd", w = 0.495, l = 4.0, bends = 0, units = 4 }
pins = { PLUS = "PLUS", MINUS = "MINUS", B = "VSS" }
