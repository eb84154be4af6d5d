# Branch targets of the hand case branches.spice, in the form that python -m rfcells.sizing.lna --write writes.
# Written by hand.
[[branch]]
name = "A"
current_ma = 1.2
spiral = ["A", "VSS"]

[[branch]]
name = "B"
current_ma = 0.6
spiral = ["B", "VSS"]
