# Three spirals' couplings in the form that rfcells.pex writes them, LA's nets in its drawn order D1 to X.
# Written by hand.

[[pair]]
first = ["IN1", "G1"]
second = ["S1", "VSS"]
mutual_nh = 0.1
k = 0.02

[[pair]]
first = ["IN1", "G1"]
second = ["D1", "X"]
mutual_nh = 0.2
k = 0.03

[[pair]]
first = ["S1", "VSS"]
second = ["D1", "X"]
mutual_nh = 0.05
k = -0.01
