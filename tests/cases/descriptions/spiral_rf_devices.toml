# A spiral of spiral_1n4's size whose m port feeds the drain of a plain nmos over a TopMetal1 path, and an RF nmos of
# 2 rows of 3 fingers of 5 um whose drain meets the plain one's source, for the transistors that pex writes back.
# The spiral's ring meets the devices' rings through the substrate only, which Magic takes as the one net VSS.
[cell]
name = "spiral_rf_devices"
kit = "ihp-sg13g2"
ports = ["P", "G", "S", "G2", "VSS"]

[[instance]]
name = "L1"
primitive = "spiral"
slot = [0, 0]
parameters = { w = 19.0, s = 2.1, d = 166.0, nr_r = 2, clearance = 2.0 }
pins = { p = "P", m = "D2", sub = "VSS" }

[[instance]]
name = "M1"
primitive = "rf_mosfet"
slot = [-50, -60]
parameters = { w = 5.0, l = 0.13, fingers = 6, rows = 2 }
pins = { D = "X", G = "G", S = "S", B = "VSS" }

[[instance]]
name = "M2"
primitive = "mosfet"
slot = [-30, -60]
parameters = { type = "nmos", w = 4.0, l = 0.13, fingers = 2 }
pins = { D = "D2", G = "G2", S = "X", B = "VSS" }

[[net]]
name = "X"
pins = ["M1.D", "M2.S"]
layer = "Metal4"

[[net]]
name = "VSS"
pins = ["M1.B", "M2.B"]

[[net]]
name = "D2"
pins = ["L1.m", "M2.D"]
layer = "TopMetal1"
width = 1.64
waypoints = [[166.0, -10.0], [-12.0, -10.0]]
