# A ladder of no taps
[cell]
name = "ladder_zero_taps"
kit = "ihp-sg13g2"
ports = ["TOP", "BOTTOM", "VSS"]

[[instance]]
name = "L1"
primitive = "ladder"
slot = [0, 0]
parameters = { kind = "rppd", w = 1.0, l = 4.0, bends = 0, taps = 0 }
pins = { TOP = "TOP", BOTTOM = "BOTTOM", B = "VSS" }
