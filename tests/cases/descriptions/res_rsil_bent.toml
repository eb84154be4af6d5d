# An rsil unit with a bend, which its PCell can't draw
[cell]
name = "res_rsil_bent"
kit = "ihp-sg13g2"
ports = ["PLUS", "MINUS", "VSS"]

[[instance]]
name = "R1"
primitive = "resistor"
slot = [0, 0]
parameters = { kind = "rsil", w = 1.0, l = 4.0, bends = 1, units = 4 }
pins = { PLUS = "PLUS", MINUS = "MINUS", B = "VSS" }
