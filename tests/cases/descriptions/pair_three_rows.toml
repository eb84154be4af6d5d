# common-centroid pair asked for three rows, which has no common centroid in this order
[cell]
name = "pair_three_rows"
kit = "ihp-sg13g2"
ports = ["DA", "DB", "GA", "GB", "S", "VSS"]

[[instance]]
name = "M1"
primitive = "common_centroid_pair"
slot = [0, 0]
parameters = { type = "nmos", w = 4.0, l = 1.0, fingers = 8, rows = 3 }
pins = { DA = "DA", DB = "DB", GA = "GA", GB = "GB", S = "S", B = "VSS" }
