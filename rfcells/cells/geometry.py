"""Drawing helpers shared by the primitives, in nm on the kit's grid."""

import klayout.db as db


def edges(box):
    """A box as the (left, bottom, right, top) tuple that a record keeps."""
    return (box.left, box.bottom, box.right, box.top)


class Drawing:
    """A layout and the kit whose layers it draws on, with every box moved by trans."""

    def __init__(self, layout, kit, trans=None):
        self.layout = layout
        self.kit = kit
        self.rules = kit.RULES
        self.trans = trans or db.Trans()

    def layer(self, name):
        return self.layout.layer(*self.kit.LAYERS[name])

    def moved(self, trans):
        return Drawing(self.layout, self.kit, trans)

    def box(self, cell, name, box):
        cell.shapes(self.layer(name)).insert(box.transformed(self.trans))

    def snap(self, value):
        grid = self.kit.GRID
        return int(round(value / grid)) * grid

    def snap_down(self, value):
        grid = self.kit.GRID
        return int(value // grid) * grid

    def cut_row(self, start, end, size, space, margin):
        """Lower edges of as many cuts as fit between start and end, centred, margin clear of each end."""
        count = max(0, (end - start - 2 * margin + space) // (size + space))
        if count == 0:
            return []
        span = count * size + (count - 1) * space
        first = self.snap(start + (end - start - span) / 2)
        return [first + index * (size + space) for index in range(count)]

    def cut_array(self, cell, name, area, size, space, margin):
        """Fill a box with square cuts and return their count."""
        columns = self.cut_row(area.left, area.right, size, space, margin)
        rows = self.cut_row(area.bottom, area.top, size, space, margin)
        for x in columns:
            for y in rows:
                self.box(cell, name, db.Box(x, y, x + size, y + size))
        return len(columns) * len(rows)
