[cell]
name = "schematic_only"
kit = "ihp-sg13g2"
ports = ["D", "G", "S", "VSS"]
layout = false

[[instance]]
name = "M1"
primitive = "mosfet"
slot = [2, 3]
orientation = "MX"
parameters = { type = "nmos", w = 2, l = 0.5, fingers = 8 }
pins = { D = "D", G = "G", S = "S", B = "VSS" }

[[net]]
name = "S"
pins = ["M1.S"]
