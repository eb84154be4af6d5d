# A ladder of two rppd units and its one tap
[cell]
name = "ladder_one_tap"
kit = "ihp-sg13g2"
ports = ["TOP", "BOTTOM", "T1", "VSS"]

[[instance]]
name = "L1"
primitive = "ladder"
slot = [0, 0]
parameters = { kind = "rppd", w = 1.0, l = 4.0, bends = 0, taps = 1 }
pins = { TOP = "TOP", BOTTOM = "BOTTOM", T1 = "T1", B = "VSS" }
