# Two instances in the sizing's form, for the study's edits. Written by hand.
[cell]
name = "lna"
kit = "ihp-sg13g2"
ports = ["RFIN", "RFOUT", "VSS"]
layout = false

# input DC block
[[instance]]
name = "CIN"
primitive = "mim_array"
slot = [0, 0]
parameters = { w = 25.77, l = 25.77, columns = 2, rows = 2 }
pins = { A = "RFIN", B = "RFIN", C = "IN1" }

# bias resistor
[[instance]]
name = "RB1"
primitive = "resistor"
slot = [1250, 0]
parameters = { kind = "rppd", w = 1.0, l = 76.92, bends = 0, units = 1 }
pins = { PLUS = "IN1", MINUS = "RFOUT", B = "VSS" }
