# Two equal spirals in series, joined by a TopMetal1 path from the first one's m port to the second one's p port
[cell]
name = "spiral_pair_joined"
kit = "ihp-sg13g2"
ports = ["P1", "M2", "VSS"]

[[instance]]
name = "L1"
primitive = "spiral"
slot = [0, 0]
parameters = { w = 8.0, s = 2.1, d = 110.0, nr_r = 2, clearance = 2.0 }
pins = { p = "P1", m = "MID", sub = "VSS" }

[[instance]]
name = "L2"
primitive = "spiral"
slot = [1459, 0]
parameters = { w = 8.0, s = 2.1, d = 110.0, nr_r = 2, clearance = 2.0 }
pins = { p = "MID", m = "M2", sub = "VSS" }

[[net]]
name = "MID"
pins = ["L1.m", "L2.p"]
layer = "TopMetal1"
width = 1.64
waypoints = [[110.5, -10.0], [800.72, -10.0]]
