# A 2-tap ladder whose description names a third tap
[cell]
name = "ladder_tap_beyond"
kit = "ihp-sg13g2"
ports = ["TOP", "BOTTOM", "T1", "T2", "T3", "VSS"]

[[instance]]
name = "L1"
primitive = "ladder"
slot = [0, 0]
parameters = { kind = "rppd", w = 1.0, l = 4.0, bends = 0, taps = 2 }
pins = { TOP = "TOP", BOTTOM = "BOTTOM", T1 = "T1", T2 = "T2", T3 = "T3", B = "VSS" }
