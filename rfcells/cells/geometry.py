"""Small drawing helpers shared by the primitives (nm integer coordinates)."""

import klayout.db as db

from rfcells.kit import sg13g2 as kit


def layer(layout, name):
    number, datatype = kit.LAYERS[name]
    return layout.layer(number, datatype)


def box(layout, cell, name, left, bottom, right, top):
    cell.shapes(layer(layout, name)).insert(db.Box(int(left), int(bottom), int(right), int(top)))


def snap(value, grid=kit.GRID):
    return int(round(value / grid)) * grid


def snap_down(value, grid=10):
    return int(value // grid) * grid


def cut_row(start, end, size, space, enclosure):
    """Lower edges of as many cuts as fit between start and end, centred."""
    usable = end - start - 2 * enclosure
    count = max(0, (usable + space) // (size + space))
    if count == 0:
        return []
    span = count * size + (count - 1) * space
    first = snap(start + (end - start - span) / 2)
    return [first + i * (size + space) for i in range(count)]


def cut_array(layout, cell, name, area, size, space, enclosure):
    """Fill a box (left, bottom, right, top) with square cuts."""
    left, bottom, right, top = area
    xs = cut_row(left, right, size, space, enclosure)
    ys = cut_row(bottom, top, size, space, enclosure)
    for x in xs:
        for y in ys:
            box(layout, cell, name, x, y, x + size, y + size)
    return len(xs) * len(ys)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))
