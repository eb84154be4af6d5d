"""Matched pair in one row, device A and device B alternating unit by unit (ABAB)."""

from rfcells.cells import pair

TERMINALS = pair.TERMINALS
PARAMETERS = pair.PARAMETERS
GUARD_RING = True
END_DUMMIES = True


def order(count):
    return "AB" * count


def build(layout, kit, name, params):
    row = pair.unit_row(kit, params, order(pair.units(params, 2)))
    return row.draw(layout, name)
