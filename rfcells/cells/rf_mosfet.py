"""RF sg13_lv_nmos for the kit's RF model, each finger's gate contacted at both ends, rows in one labelled ptap ring."""

import klayout.db as db

from rfcells.cells.geometry import Drawing, edges
from rfcells.cells.mosfet import FingerRow
from rfcells.parameters import Parameter, SizeError
from rfcells.record import Device, Pin, Record

# layout check items
GUARD_RING = True
END_DUMMIES = True
RF_ROWS = True

# The kit's card adds charge length (dlq) to an RF device of fewer gates, which raises its Cgg by about a third.
LEAST_ROW_FINGERS = 3

# Metal3 gate straps stand this many finger pitches apart, and in rows each has a drain and a source strap beside it.
STRAP_GAP_PITCHES = 8

TERMINALS = ("D", "G", "S", "B")
PARAMETERS = (
    Parameter("w", float, "um", about="width of one finger"),
    Parameter("l", float, "um", about="gate length"),
    Parameter("fingers", int, about="real fingers, dummies not counted"),
    Parameter("rows", int, about="rows of equal fingers in the one ring, each its own device", least=1, default=1),
)


class RFRow(FingerRow):
    """A finger row whose gates meet a Metal1 bar above and below the Activ, its dummies tied sideways to the ring."""

    def gate_bars(self, drawing, cell):
        rules = self.rules
        bars = (self.bar_box(upper=True), self.bar_box(upper=False))
        for bar in bars:
            contact_bottom = bar.center().y - self.contact // 2
            poly = db.Box(self.gate_x(1)[0], contact_bottom - rules["Cnt.d"], self.gate_x(self.fingers)[1],
                          contact_bottom + self.contact + rules["Cnt.d"])
            drawing.box(cell, "GatPoly", poly)
            for x in drawing.cut_row(poly.left, poly.right, self.contact, rules["Cnt.b"], rules["Cnt.d"]):
                drawing.box(cell, "Cont", db.Box(x, contact_bottom, x + self.contact, contact_bottom + self.contact))
            drawing.box(cell, "Metal1", bar)
        return bars

    def gate_pads(self, x):
        """Metal2 pads for Via1 on both bars at x, each M2.b clear of the strap bands."""
        rules = self.rules
        half_height = self.via // 2 + rules["Mn.c"]
        upper = self.finger_width + rules["M2.b"] + half_height
        return [self.pad_box(db.Point(x, y)) for y in (upper, -rules["M2.b"] - half_height)]

    def via_pad(self, drawing, cell, centre):
        """A Metal2 pad with as many Via1 cuts along the bar as it holds."""
        rules = self.rules
        pad = self.pad_box(centre)
        drawing.box(cell, "Metal2", pad)
        half = self.via // 2
        for x in drawing.cut_row(pad.left, pad.right, self.via, rules["V1.b"], rules["M2.c1"]):
            drawing.box(cell, "Via1", db.Box(x, centre.y - half, x + self.via, centre.y + half))
        return pad

    def outer_pads(self, drawing, upper):
        """Centres of gate pads side by side along one bar, one Metal2 space apart."""
        bar = self.bar_box()
        width = self.pad_box(db.Point(0, 0)).width()
        y = self.gate_pads(bar.center().x)[0 if upper else 1].center().y
        return [db.Point(left + width // 2, y)
                for left in drawing.cut_row(bar.left, bar.right, width, self.rules["M2.b"], 0)]

    def core(self):
        box = super().core()
        for bar in (self.bar_box(upper=True), self.bar_box(upper=False)):
            reach = self.contact // 2 + self.rules["Cnt.d"]
            box += db.Box(bar.left, bar.center().y - reach, bar.right, bar.center().y + reach)
        for pad in self.gate_pads(self.bar_box().center().x):
            box += pad
        return box

    def tie_pads(self, drawing, cell, pads, inner):
        middle = self.core().center().x
        for pad in pads:
            if pad.center().x < middle:
                drawing.box(cell, "Metal1", db.Box(inner.left, pad.bottom, pad.right, pad.top))
            else:
                drawing.box(cell, "Metal1", db.Box(pad.left, pad.bottom, inner.right, pad.top))

    def dummies(self):
        result = super().dummies()
        for dummy in result:
            dummy.params["rfmode"] = 1
        return result


class RFDevice:
    """Equal RF rows stacked in one ptap ring, joined on Metal3, with the kit's RF label on the ring."""

    def __init__(self, kit, params):
        self.kit = kit
        self.rules = kit.RULES
        fingers, rows = params["fingers"], params["rows"]
        if rows < 1:
            raise SizeError("rows", f"is {rows}, and a device has at least one row")
        if fingers < 1 or fingers % rows:
            raise SizeError("fingers", f"is {fingers}, which does not divide into {rows} equal rows")
        per_row = fingers // rows
        if per_row < LEAST_ROW_FINGERS:
            raise SizeError("fingers", f"is {fingers} in {rows} rows, {per_row} a row, and a row holds at least "
                                       f"{LEAST_ROW_FINGERS}, because the kit's RF card lengthens the charge of a "
                                       f"device of fewer gates")
        strips = ["S" if index % 2 == 0 else "D" for index in range(per_row + 1)]
        self.rows = [RFRow(kit=kit, polarity="nmos", finger_width=params["w"], length=params["l"], strips=strips,
                           gate="G", bulk="B", devices=[], bands=["D", "S"], first_dummy=2 * index)
                     for index in range(rows)]

        # one device a row, because the card's gate offset (rgo) belongs to each instance
        model = kit.MOS_MODELS["nmos"]
        self.devices = [Device(f"M{index}", model, {"d": "D", "g": "G", "s": "S", "b": "B"},
                               {"w": params["w"] * row.fingers, "l": params["l"], "ng": row.fingers, "rfmode": 1})
                        for index, row in enumerate(self.rows)]

        # row pitch, one core height and the widest space between neighbouring rows' poly, Metal1 and Metal2
        row = self.rows[0]
        space = max(self.rules["Gat.b"], self.rules["M1.e"], self.rules["M2.b"])
        core = row.core()
        self.pitch = core.height() + space
        self.offsets = [db.Trans(0, index * self.pitch) for index in range(rows)]

    def strap_columns(self):
        """Centres of the Metal3 gate straps, along the bars and at least one."""
        row = self.rows[0]
        bar = row.bar_box()
        width = row.pad_box(db.Point(0, 0)).width()
        if len(self.rows) > 1:
            width += 2 * self.strap_step()
        space = STRAP_GAP_PITCHES * row.pitch - width
        drawing = Drawing(None, self.kit)
        lefts = drawing.cut_row(bar.left, bar.right, width, space, 0)
        if not lefts:
            return [drawing.snap(bar.center().x)]
        return [left + width // 2 for left in lefts]

    def band_columns(self, core):
        """Nets and centres of the source and drain straps, S then D outwards from each gate strap.

        Each gate strap takes the columns up to halfway to its neighbour, and the outermost take them up to the
        edges of the rows.
        """
        step = self.strap_step()
        half = self.rows[0].via_landing // 2
        gates = self.strap_columns()
        limits = [core.left + half] + [(left + right) // 2 for left, right in zip(gates, gates[1:])] + \
                 [core.right - half]
        columns = []
        for index, x in enumerate(gates):
            low, high = limits[index], limits[index + 1]
            left_shared, right_shared = index > 0, index < len(gates) - 1
            for sign, nets, limit, shared in ((-1, ("S", "D"), low, left_shared), (1, ("D", "S"), high, right_shared)):
                count = 1
                while True:
                    column = x + sign * count * step
                    edge = column + sign * (step // 2 if shared else 0)
                    if (edge - limit) * sign > 0:
                        break
                    columns.append((nets[(count - 1) % 2], column))
                    count += 1
        return columns

    def strap_step(self):
        return self.rows[0].via_landing + self.rules["Mn.b"]

    def strap(self, drawing, cell, x, boxes, bottom=None, top=None):
        """Metal3 at x across the boxes and from bottom to top where given, with Via2 where it crosses each box."""
        rules = self.rules
        size = rules["Vn.a"]
        half = self.rows[0].via_landing // 2
        bottom = min([box.bottom for box in boxes] + ([] if bottom is None else [bottom]))
        top = max([box.top for box in boxes] + ([] if top is None else [top]))
        strap = db.Box(x - half, bottom, x + half, top)
        drawing.box(cell, "Metal3", strap)
        for box in boxes:
            area = box & strap
            margin = min(rules["Vn.c1"], (area.height() - size) // 2)
            drawing.cut_array(cell, "Via2", area, size, rules["Vn.b"], margin)
        return strap

    def rail(self, drawing, cell, row, moved, offset, upper):
        """Metal3 over a row of gate pads along the outermost upper or lower bar, with Via2 on every pad."""
        rules = self.rules
        size = rules["Vn.a"]
        pads = [row.via_pad(moved, cell, centre) for centre in row.outer_pads(moved, upper)]
        rail = db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top).transformed(offset)
        drawing.box(cell, "Metal3", rail)
        for pad in pads:
            area = pad.transformed(offset)
            for x in drawing.cut_row(area.left, area.right, size, rules["Vn.b"], rules["Vn.c1"]):
                y = area.center().y - size // 2
                drawing.box(cell, "Via2", db.Box(x, y, x + size, y + size))
        return rail

    def draw(self, layout, name):
        drawing = Drawing(layout, self.kit)
        cell = layout.create_cell(name)
        placed = [drawing.moved(offset) for offset in self.offsets]

        # rows
        drawn = [row.draw_row(moved, cell) for row, moved in zip(self.rows, placed)]
        core = db.Box()
        for row, offset in zip(self.rows, self.offsets):
            core += row.core().transformed(offset)

        # ring, label and ties
        first = self.rows[0]
        inner, outer, sides = first.ring(drawing, cell, core)
        label = sides["bottom"].center()
        cell.shapes(drawing.layer(self.kit.RF_LABEL_LAYER)).insert(db.Text(self.kit.RF_LABEL, db.Trans(label)))
        pins = []
        for row, moved, offset, (bands, _, pads) in zip(self.rows, placed, self.offsets, drawn):
            local = offset.inverted()
            row.tie_pads(moved, cell, pads, inner.transformed(local))
            row_pins = row.band_ties(moved, cell, bands, outer.transformed(local),
                                     {side: box.transformed(local) for side, box in sides.items()})
            if not pins:
                pins = row_pins

        # Metal3 rails over the outermost bars join every gate strap, so that the gate is fed through many cuts
        lowest = self.rail(drawing, cell, self.rows[0], placed[0], self.offsets[0], upper=False)
        highest = self.rail(drawing, cell, self.rows[-1], placed[-1], self.offsets[-1], upper=True)

        # gate straps, with drain and source beside them where rows are joined
        gate_pins = []
        step = self.strap_step()
        last = len(self.rows) - 1
        for x in self.strap_columns():
            pads = []
            for index, (row, moved, offset) in enumerate(zip(self.rows, placed, self.offsets)):
                upper, lower = row.gate_pads(x)
                for pad, outermost in ((upper, index == last), (lower, index == 0)):
                    if not outermost:
                        row.via_pad(moved, cell, pad.center())
                        pads.append(pad.transformed(offset))
            gate_pins.append(self.strap(drawing, cell, x, pads, lowest.bottom, highest.top))

        # source and drain straps in turn on both sides of each gate strap, as far as the rows reach
        middle = gate_pins[len(gate_pins) // 2]
        straps = {"D": [], "S": []}
        if len(self.rows) > 1:
            for net, column in self.band_columns(core):
                bands = [db.Box(column, bottom, column, top).transformed(offset).enlarged(step, 0)
                         for (row_bands, _, _), offset in zip(drawn, self.offsets)
                         for bottom, top in [row_bands[net]]]
                straps[net].append(self.strap(drawing, cell, column, bands))

        # In rows, the straps nearest the middle gate strap are the drain and source pins, since they join every row.
        if straps["S"] and straps["D"]:
            nearest = {net: min(boxes, key=lambda box: (abs(box.center().x - middle.center().x), box.center().x))
                       for net, boxes in straps.items()}
            pins = [pin for pin in pins if pin.name not in nearest]
            pins += [Pin(net, "Metal3", edges(box)) for net, box in nearest.items()]
        pins += [Pin("G", "Metal3", edges(middle)), Pin("B", "Metal1", edges(sides["bottom"]))]
        devices = self.devices + [dummy for row in self.rows for dummy in row.dummies()]
        return Record(cell=cell, pins=pins, devices=devices, ring=(outer.width(), outer.height()), ring_net="B")


def build(layout, kit, name, params):
    return RFDevice(kit, params).draw(layout, name)
