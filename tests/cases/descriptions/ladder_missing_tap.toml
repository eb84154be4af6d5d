# A 15-tap ladder whose description leaves tap T7 without a net
[cell]
name = "ladder_missing_tap"
kit = "ihp-sg13g2"
ports = ["TOP", "BOTTOM", "T1", "T2", "T3", "T4", "T5", "T6", "T8", "T9", "T10", "T11", "T12", "T13", "T14", "T15", "VSS"]

[[instance]]
name = "L1"
primitive = "ladder"
slot = [0, 0]
parameters = { kind = "rppd", w = 1.0, l = 4.0, bends = 0, taps = 15 }
pins = { TOP = "TOP", BOTTOM = "BOTTOM", T1 = "T1", T2 = "T2", T3 = "T3", T4 = "T4", T5 = "T5", T6 = "T6", T8 = "T8", T9 = "T9", T10 = "T10", T11 = "T11", T12 = "T12", T13 = "T13", T14 = "T14", T15 = "T15", B = "VSS" }
