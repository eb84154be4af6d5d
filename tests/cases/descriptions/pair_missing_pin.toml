[cell]
name = "pair_missing_pin"
kit = "ihp-sg13g2"
ports = ["D", "G", "S", "VSS"]

[[instance]]
name = "M1"
primitive = "mosfet"
slot = [0, 0]
parameters = { type = "nmos", w = 1.0, l = 0.13, fingers = 2 }
pins = { D = "D", G = "G", S = "S", B = "VSS" }

[[instance]]
name = "M2"
primitive = "mosfet"
slot = [20, 0]
parameters = { type = "nmos", w = 1.0, l = 0.13, fingers = 2 }
pins = { D = "D", G = "G", S = "S", B = "VSS" }

[[net]]
name = "D"
pins = ["M1.D", "M2.X"]
