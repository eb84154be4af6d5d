# Names the cell and instance of the layout check's synthetic cases, which tests/test_layout_check.py draws
[cell]
name = "synthetic"
kit = "ihp-sg13g2"
ports = ["D", "G", "S", "B"]

[[instance]]
name = "M1"
primitive = "mosfet"
slot = [0, 0]
parameters = { type = "nmos", w = 2.0, l = 0.2, fingers = 2 }
pins = { D = "D", G = "G", S = "S", B = "B" }
