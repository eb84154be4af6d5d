"""rfcells: SG13G2 layout primitives and an array compiler."""
