"""Closed, contacted tap ring: ptap around nmos, ntap in NWell around pmos."""

from rfcells.cells.geometry import box, cut_row
from rfcells.kit import sg13g2 as kit

RING_WIDTH = 300
NWELL_ENCLOSURE = 310


def sides(inner, width):
    left, bottom, right, top = inner
    return {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
        "right": (right, bottom, right + width, top),
    }


def draw(layout, cell, inner, tap, width=RING_WIDTH):
    """Draw the ring outside the inner box; returns the outer box and the sides."""
    if tap not in ("ptap", "ntap"):
        raise ValueError(f"guard ring tap must be ptap or ntap, not {tap}")
    rules = kit.RULES
    cont = rules["Cnt.a"]
    space = rules["Cnt.b"]
    enclosure = rules["Cnt.c"]
    if width < cont + 2 * enclosure:
        raise ValueError(f"guard ring width {width} nm holds no contact")

    ring = sides(inner, width)
    for side in ring.values():
        box(layout, cell, "Activ", *side)
        box(layout, cell, "Metal1", *side)

    # contacts, corners once
    for name, (left, bottom, right, top) in ring.items():
        if name in ("bottom", "top"):
            y = bottom + (width - cont) // 2
            for x in cut_row(left, right, cont, space, enclosure):
                box(layout, cell, "Cont", x, y, x + cont, y + cont)
        else:
            x = left + (width - cont) // 2
            for y in cut_row(bottom + enclosure, top - enclosure, cont, space, enclosure):
                box(layout, cell, "Cont", x, y, x + cont, y + cont)

    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    if tap == "ptap":
        grow = rules["pSD.c1"]
        for left, bottom, right, top in ring.values():
            box(layout, cell, "pSD", left - grow, bottom - grow, right + grow, top + grow)
    else:
        grow = NWELL_ENCLOSURE
        box(layout, cell, "NWell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer, ring
