"""Rows of equal rppd or rsil units from the SG13_dev PCells, in series on Metal1."""

from dataclasses import dataclass

import klayout.db as db

from rfcells.cells import guard_ring
from rfcells.cells.geometry import Drawing, edges
from rfcells.parameters import Parameter, SizeError, as_micrometres, micrometres
from rfcells.record import Device, Pin, Record

TERMINALS = ("PLUS", "MINUS", "B")
PARAMETERS = (
    Parameter("kind", str, choices=("rppd", "rsil"), about="resistor type"),
    Parameter("w", float, "um", about="width of one unit"),
    Parameter("l", float, "um", about="length of each straight stripe of one unit, the PCell's l"),
    Parameter("bends", int, about="bends in one unit, the PCell's b", least=0),
    Parameter("units", int, about="real units in series, dummies not counted"),
)
GUARD_RING = True
END_DUMMIES = True


@dataclass
class Unit:
    """One PCell as drawn at the origin, its two Metal1 heads, its poly and its whole extent."""

    plus: db.Box
    minus: db.Box
    poly: db.Box
    extent: db.Box
    head_poly: db.Region
    contacts: db.Region
    block: db.Region


@dataclass(kw_only=True)
class UnitRow:
    """Equal units side by side, joined end to end, with a dummy at each end and a ring on the bulk.

    nodes holds the nets along the row, one more than the units, from the first
    unit's free end to the last unit's. taps lists the nodes that get a Metal2
    pin and defaults to the two ends.
    """

    kit: object
    kind: str
    width: int
    length: int
    bends: int
    nodes: list
    bulk: str
    taps: list = None
    dummies: bool = None

    def __post_init__(self):
        self.rules = self.kit.RULES
        self.units = len(self.nodes) - 1
        if self.taps is None:
            self.taps = [self.nodes[0], self.nodes[-1]]
        if self.dummies is None:
            self.dummies = self.units > 1
        self.check()
        self.sizes = self.kit.RESISTOR_SIZES[self.kind]
        self.space = self.sizes["space"]

    def check(self):
        if self.kind not in self.kit.RESISTOR_PCELLS:
            raise SizeError("kind", f"must be one of {', '.join(self.kit.RESISTOR_PCELLS)}, not {self.kind}")
        sizes = self.kit.RESISTOR_SIZES[self.kind]
        grid = self.kit.GRID
        if self.width < sizes["width"] or self.width % grid:
            raise SizeError("w", f"is {as_micrometres(self.width)}, and an {self.kind} unit must be at least "
                                 f"{as_micrometres(sizes['width'])} wide on the {grid} nm grid")
        if self.length < sizes["length"] or self.length % grid:
            raise SizeError("l", f"is {as_micrometres(self.length)}, and an {self.kind} stripe must be at least "
                                 f"{as_micrometres(sizes['length'])} long on the {grid} nm grid")
        if self.bends < 0 or self.bends > sizes["bends"]:
            most = f"at most {sizes['bends']}" if sizes["bends"] else "none, as its PCell draws no bends"
            raise SizeError("bends", f"is {self.bends}, and an {self.kind} unit takes {most}")
        if self.units < 1:
            raise SizeError("units", "must be at least 1")

        if len(set(self.nodes)) != len(self.nodes) or self.bulk in self.nodes:
            raise ValueError(f"row nodes {self.nodes} must differ from each other and from the bulk {self.bulk}")

    # the unit

    def pcell(self, layout):
        name = self.kit.RESISTOR_PCELLS[self.kind]
        params = {"w": micrometres(self.width), "l": micrometres(self.length), "ps": micrometres(self.space)}
        if self.kind == "rppd":
            params["b"] = str(self.bends)
        pcell = layout.create_cell(name, self.kit.PCELL_LIBRARY, params)
        if pcell is None:
            raise RuntimeError(f"PCell {name} not found, so run inside klayout with the kit's KLAYOUT_PATH")
        return pcell

    def measure(self, drawing, pcell):
        """The PCell's two heads, PLUS first as the PCell draws it, its poly and its whole extent."""
        heads = [shape.box for shape in pcell.shapes(drawing.layer("Metal1")).each() if shape.is_box()]
        if len(heads) != 2:
            raise RuntimeError(f"{self.kind} PCell drew {len(heads)} Metal1 shapes where its two heads were expected")
        plus, minus = sorted(heads, key=lambda box: (box.left, box.bottom))

        def region(layer):
            return db.Region(pcell.begin_shapes_rec(drawing.layer(layer)))

        # heads only on GatPoly
        head_poly = region("GatPoly")
        return Unit(plus=plus, minus=minus, poly=(head_poly + region("PolyRes")).bbox(), extent=pcell.bbox(),
                    head_poly=head_poly, contacts=region("Cont"), block=region("SalBlock"))

    def pitch(self, unit):
        """Neighbours the PCell's own stripe space apart where its SalBlock allows, else apart by Sal.b."""
        heads = unit.plus + unit.minus
        close = self.snap_up(max(unit.poly.width() + self.space, heads.width() + self.rules["M1.b"]))
        if self.clear(unit, close):
            return close
        return self.snap_up(unit.extent.width() + self.rules["Sal.b"])

    def clear(self, unit, pitch):
        """Whether each unit's SalBlock stays off its neighbours' heads and Sal.e from their contacts."""
        # Past one bend the PCell moves its contacts out and its SalBlock reaches round them.
        for shift in (pitch, -pitch):
            move = db.Trans(shift, 0)
            if not (unit.block & unit.head_poly.transformed(move)).is_empty():
                return False
            if not unit.block.separation_check(unit.contacts.transformed(move), self.rules["Sal.e"]).is_empty():
                return False
        return True

    def snap_up(self, value):
        grid = self.kit.GRID
        return grid * -(-value // grid)

    # the row

    def ends(self):
        """Which head of each real unit meets the previous node, and which the next."""
        order = []
        entry = "plus"
        for _ in range(self.units):
            leave = "minus" if entry == "plus" else "plus"
            order.append((entry, leave))

            # An odd bend count puts both heads on one side, so the next unit starts at its PLUS again.
            entry = "plus" if self.bends % 2 else leave
        return order

    def place(self, drawing, cell, pcell, count):
        for index in range(count):
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(index * self.step, 0))).flatten()

        # Delete the PCell's unlabelled pin shapes, which mark its own PLUS and MINUS and are no ports of the row.
        cell.shapes(drawing.layer("Metal1.pin")).clear()

    def head(self, unit, slot, which):
        return getattr(unit, which).moved(db.Vector(slot * self.step, 0))

    def bridges(self, drawing, cell, unit, first):
        """Metal1 from each unit's leaving head to the next unit's entry head, returning each node's Metal1."""
        order = self.ends()
        node_boxes = {self.nodes[0]: self.head(unit, first, order[0][0])}
        for index in range(self.units - 1):
            here = self.head(unit, first + index, order[index][1])
            there = self.head(unit, first + index + 1, order[index + 1][0])
            bottom = max(here.bottom, there.bottom)
            top = min(here.top, there.top)
            if top - bottom < self.rules["M1.a"]:
                raise RuntimeError(f"{self.kind} heads of neighbouring units share only {top - bottom} nm of height")
            bridge = db.Box(here.right, bottom, there.left, top)
            drawing.box(cell, "Metal1", bridge)
            node_boxes[self.nodes[index + 1]] = here + there
        node_boxes[self.nodes[-1]] = self.head(unit, first + self.units - 1, order[-1][1])
        return node_boxes

    def core(self, unit, count):
        return db.Box(unit.extent.left, unit.extent.bottom, unit.extent.right + (count - 1) * self.step,
                      unit.extent.top)

    def ring_margin(self):
        """Space from the units' implant and blocks to the ring, the widest rule between them."""
        rules = self.rules
        return max(rules["EXTB.c"] + rules["pSD.c1"], rules["pSD.b"] + rules["pSD.c1"], rules["Sal.d"],
                   rules["Act.b"], rules["M1.b"])

    def ties(self, drawing, cell, unit, count, inner):
        """Each dummy's PLUS head runs out on Metal1 to the ring's side beside it.

        The other head stays open. Magic extracts a resistor with both heads on one net as a
        single terminal with a made-up width, which is negative for some bent dummies, and
        signoff's LVS stops on it. Tied at one head, the dummy's body still sits at the ring's
        potential and LVS compares it as a device of its drawn size.
        """
        for slot, side in ((0, "left"), (count - 1, "right")):
            head = self.head(unit, slot, "plus")
            if side == "left":
                drawing.box(cell, "Metal1", db.Box(inner.left, head.bottom, head.right, head.top))
            else:
                drawing.box(cell, "Metal1", db.Box(head.left, head.bottom, inner.right, head.top))

    def tap_pins(self, drawing, cell, unit, node_boxes, outer):
        """Metal2 over each tapped node's Metal1, Via1 along it, out across the ring to the cell's edge."""
        rules = self.rules
        via = rules["V1.a"]
        middle = unit.poly.center().y
        pads = {}
        for net in self.taps:
            metal = node_boxes[net]
            if metal.center().y < middle:
                pads[net] = db.Box(metal.left, outer.bottom, metal.right, metal.top)
            else:
                pads[net] = db.Box(metal.left, metal.bottom, metal.right, outer.top)
        self.space_pads(pads)

        pins = []
        for net in self.taps:
            metal, pad = node_boxes[net], pads[net]
            drawing.box(cell, "Metal2", pad)
            y = metal.center().y - via // 2
            for x in drawing.cut_row(metal.left, metal.right, via, rules["V1.b"], rules["V1.c1"]):
                drawing.box(cell, "Via1", db.Box(x, y, x + via, y + via))
            pins.append(Pin(net, "Metal2", edges(pad)))
        return pins

    def space_pads(self, pads):
        """Narrow neighbouring pads on one side of the row until they keep Mn.e, which wide Metal2 needs."""
        # Pads over neighbouring joins stand one Metal1 space apart, under Mn.e, and the Via1 cuts keep V1.c1
        # from the Metal1, so each pad may give up that much less the side enclosure M2.c.
        space = self.rules["Mn.e"]
        most = self.rules["V1.c1"] - self.rules["M2.c"]
        order = sorted(pads, key=lambda net: pads[net].left)
        for index, left in enumerate(order):
            for right in order[index + 1:]:
                a, b = pads[left], pads[right]
                short = space - (b.left - a.right)
                if short <= 0 or a.top <= b.bottom or b.top <= a.bottom:
                    continue
                cut = self.snap_up((short + 1) // 2)
                if cut > most:
                    raise RuntimeError(f"tap pads {left} and {right} stand {b.left - a.right} nm apart, too close "
                                       f"to meet Mn.e by narrowing")
                pads[left] = db.Box(a.left, a.bottom, a.right - cut, a.top)
                pads[right] = db.Box(b.left + cut, b.bottom, b.right, b.top)

    def devices(self):
        model = self.kit.RESISTOR_MODELS[self.kind]
        params = {"w": self.width, "l": self.length, "ps": self.space, "b": self.bends}
        result = []
        for index, (entry, _) in enumerate(self.ends()):
            before, after = self.nodes[index], self.nodes[index + 1]
            ends = (before, after) if entry == "plus" else (after, before)
            result.append(Device(f"R{index}", model, {"1": ends[0], "2": ends[1], "bn": self.bulk}, dict(params)))
        if self.dummies:
            for index in range(2):
                result.append(Device(f"D{index}", model, {"1": self.bulk, "2": f"DUMMY{index}", "bn": self.bulk},
                                     dict(params), dummy=True))
        return result

    def draw(self, layout, name):
        drawing = Drawing(layout, self.kit)
        cell = layout.create_cell(name)
        pcell = self.pcell(layout)
        unit = self.measure(drawing, pcell)
        self.step = self.pitch(unit)
        count = self.units + (2 if self.dummies else 0)
        first = 1 if self.dummies else 0

        self.place(drawing, cell, pcell, count)
        node_boxes = self.bridges(drawing, cell, unit, first)
        margin = self.ring_margin()
        inner = self.core(unit, count).enlarged(margin, margin)
        outer, sides = guard_ring.draw(drawing, cell, inner, "ptap")
        if self.dummies:
            self.ties(drawing, cell, unit, count, inner)
        pins = self.tap_pins(drawing, cell, unit, node_boxes, outer)
        pins.append(Pin(self.bulk, "Metal1", edges(sides["bottom"])))
        return Record(cell=cell, pins=pins, devices=self.devices(), ring=(outer.width(), outer.height()),
                      ring_net=self.bulk)


def build(layout, kit, name, params):
    units = params["units"]
    if units < 1:
        raise SizeError("units", f"is {units}, and a row needs at least 1")
    nodes = ["PLUS", *[f"N{index}" for index in range(1, units)], "MINUS"]
    row = UnitRow(kit=kit, kind=params["kind"], width=params["w"], length=params["l"], bends=params["bends"],
                  nodes=nodes, bulk="B")
    return row.draw(layout, name)
