# Stand-in for benches/lna_targets.toml, in the form that python -m rfcells.sizing.lna --write writes, with the
# stand-in netlist's branches. Written by hand.
[[branch]]
name = "M1"
current_ma = 2.5
spiral = ["S1", "VSS"]

[[branch]]
name = "M3"
current_ma = 0.9
spiral = ["VDD", "D3"]
