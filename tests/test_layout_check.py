import json
import random
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import BUILD, CASES, ROOT, built_layout, built_record, laid_out_designs
from rfcells.cells import PRIMITIVES, current_mirror, mosfet
from rfcells import description
from rfcells.checks import layout as check
from rfcells.kit import sg13g2
from rfcells.record import Record

DESCRIPTION = CASES / "layout" / "synthetic.toml"
RULES = sg13g2.RULES
# the synthetic rows hold no spiral and no RF row, whose items are checked on copies of the built cells
ALL_ITEMS = tuple(item for item in check.ITEMS if item not in ("SPIRAL", "SPIRAL_SHIELD", "RF_ROWS"))

# synthetic row, in nm
LENGTH = 200
HEIGHT = 2000
PITCH = 880
END = 300
OVERHANG = 50
REACH = 500
MARGIN = 800
RING = 300
CONTACT = 160
GAP = sg13g2.GRID
# the centroid check's limit, one placement grid step
STEP_X, STEP_Y = sg13g2.PLACEMENT_GRID


class Sketch:
    """Finger rows in a tap ring, drawn straight on the kit's layers without PCells.

    A row's order is a string of gate nets, D for a dummy tied to the ring. Each gate's poly
    reaches past the Activ on one side to a contacted Metal1 pad, up for net A and down for
    the others unless the row says. Pads of one net on one side are joined by a Metal1 bar,
    and each dummy's pad runs on Metal1 to the ring.
    """

    def __init__(self, placement=db.Trans(960, 840)):
        self.layout = db.Layout()
        self.layout.dbu = sg13g2.DBU
        self.top = self.layout.create_cell("synthetic")
        self.cell = self.layout.create_cell("synthetic_M1")
        self.top.insert(db.CellInstArray(self.cell.cell_index(), placement))
        self.pads = []
        self.rows = []

    def draw(self, layer, shape):
        self.cell.shapes(self.layout.layer(*sg13g2.LAYERS[layer])).insert(shape)

    def row(self, order, bottom=0, height=HEIGHT, pitch=PITCH, side=None):
        top = bottom + height
        activ = db.Box(0, bottom, 2 * END + (len(order) - 1) * pitch + LENGTH, top)
        self.draw("Activ", activ)
        self.rows.append(activ)
        for index, net in enumerate(order):
            left = END + index * pitch
            down = (side or ("up" if net == "A" else "down")) == "down"
            if down:
                poly = db.Box(left, bottom - REACH, left + LENGTH, top + OVERHANG)
                pad = db.Box(left, bottom - REACH, left + LENGTH, bottom - REACH + LENGTH)
            else:
                poly = db.Box(left, bottom - OVERHANG, left + LENGTH, top + REACH)
                pad = db.Box(left, top + REACH - LENGTH, left + LENGTH, top + REACH)
            self.draw("GatPoly", poly)
            self.draw("Cont", pad.enlarged(-(LENGTH - CONTACT) // 2, -(LENGTH - CONTACT) // 2))
            self.draw("Metal1", pad)
            self.pads.append((net, down, pad))
        return self

    def join(self, net):
        """The net's pads joined on Metal3 through Via1, Metal2 and Via2, one column when they line up."""
        pads = [pad for name, _, pad in self.pads if name == net]
        for pad in pads:
            for layer in ("Via1", "Via2"):
                self.draw(layer, pad.enlarged(-5, -5))
            self.draw("Metal2", pad)
        column = db.Box()
        for pad in pads:
            column += pad
        self.draw("Metal3", column)
        return self

    def side_boxes(self, outer, hole):
        return {
            "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            "top": db.Box(outer.left, hole.top, outer.right, outer.top),
            "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        }

    def split(self, box):
        """A top side cut by one grid step in its middle."""
        middle = box.center().x
        return [db.Box(box.left, box.bottom, middle, box.top), db.Box(middle + GAP, box.bottom, box.right, box.top)]

    def ring(self, tap="ptap", activ_gap=False, metal_gap=False, bare=None, implant=True):
        hole = self.cell.bbox().enlarged(MARGIN, MARGIN)
        outer = hole.enlarged(RING, RING)

        # bars and ties
        groups = {}
        for net, down, pad in self.pads:
            if net != "D":
                groups.setdefault((net, down, pad.bottom), []).append(pad)
            else:
                reach = db.Box(pad.left, hole.bottom, pad.right, pad.top) if down else \
                    db.Box(pad.left, pad.bottom, pad.right, hole.top)
                self.draw("Metal1", reach)
        for pads in groups.values():
            left, right = min(pad.left for pad in pads), max(pad.right for pad in pads)
            self.draw("Metal1", db.Box(left, pads[0].bottom, right, pads[0].top))

        # sides, with the contacts of the top and bottom rows running into the corners
        inset = (RING - CONTACT) // 2
        for name, side in self.side_boxes(outer, hole).items():
            for layer, gap in (("Activ", activ_gap), ("Metal1", metal_gap)):
                for piece in self.split(side) if gap and name == "top" else [side]:
                    self.draw(layer, piece)
            if name == bare:
                continue
            if name in ("bottom", "top"):
                for x in range(side.left + inset, side.right - inset - CONTACT + 1, 2 * CONTACT):
                    self.draw("Cont", db.Box(x, side.bottom + inset, x + CONTACT, side.bottom + inset + CONTACT))
            else:
                for y in range(side.bottom + CONTACT, side.top - 2 * CONTACT + 1, 2 * CONTACT):
                    self.draw("Cont", db.Box(side.left + inset, y, side.left + inset + CONTACT, y + CONTACT))

        if tap == "ptap":
            if implant:
                self.draw("pSD", (db.Region(outer) - db.Region(hole)).sized(RULES["pSD.c1"]))
        else:
            self.draw("NWell", outer.enlarged(RULES["NW.c"], RULES["NW.c"]))
            for activ in self.rows:
                self.draw("pSD", activ.enlarged(RULES["pSD.c"], RULES["pSD.c"]))
        return self

    def failures(self, items=ALL_ITEMS):
        return check.check_instance(self.layout, sg13g2, self.top, "synthetic_M1", items)

    def write(self, folder, devices=()):
        """The layout and, unless devices is None, a record that holds the devices."""
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        self.layout.write(str(folder / "gds" / "synthetic.gds"))
        if devices is not None:
            (folder / "records").mkdir(exist_ok=True)
            record = Record("synthetic", devices=list(devices))
            (folder / "records" / "synthetic.json").write_text(json.dumps(record.to_dict()))


def swapped(order):
    return order.translate(str.maketrans("AB", "BA"))


# whole rows

@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_ringed_row_with_dummies_passes(tap):
    assert Sketch().row("DAABBAAD").ring(tap).failures() == []


def test_rotated_row_passes():
    assert Sketch(db.Trans(1, False, 9600, 0)).row("DAABBAAD").ring().failures() == []


# rings

def test_ring_with_one_grid_gap_in_its_activ_fails():
    (failure,) = Sketch().row("DAABBAAD").ring(activ_gap=True).failures(("GUARD_RING",))
    assert failure.startswith("guard ring: 8 of 8 gates lie in no closed tap ring")
    assert "is open" in failure


def test_resistor_body_in_a_ring_passes():
    sketch = Sketch()
    sketch.draw("PolyRes", db.Box(0, 0, 1000, 4000))
    assert sketch.ring().failures(("GUARD_RING",)) == []


def test_resistor_body_under_a_tap_in_a_corner_of_its_ring_fails():
    sketch = Sketch()
    body = db.Box(0, 0, 1000, 4000)
    sketch.draw("PolyRes", body)
    hole = sketch.cell.bbox().enlarged(MARGIN, MARGIN)
    sketch.ring()

    # ptap joined to the ring, filling the lower left corner of its hole and of the body
    corner = db.Box(hole.left, hole.bottom, body.left + 200, body.bottom + 200)
    sketch.draw("Activ", corner)
    sketch.draw("pSD", corner.enlarged(RULES["pSD.c1"], RULES["pSD.c1"]))
    (failure,) = sketch.failures(("GUARD_RING",))
    assert failure.startswith("guard ring: 1 of 1 resistor bodies lie in no closed tap ring")


def test_resistor_body_without_a_ring_fails():
    sketch = Sketch()
    sketch.draw("PolyRes", db.Box(0, 0, 1000, 4000))
    (failure,) = sketch.failures(("GUARD_RING",))
    assert failure.startswith("guard ring: 1 of 1 resistor bodies lie in no closed tap ring")


def test_resistor_body_asked_for_a_centroid_fails():
    sketch = Sketch()
    sketch.draw("PolyRes", db.Box(0, 0, 1000, 4000))
    assert sketch.ring().failures(("GUARD_RING", "COMMON_CENTROID")) == ["cell synthetic_M1 has no gate, GatPoly over Activ"]


def resistor_row(ties):
    """Resistor bodies side by side with a contacted poly head at each end, ties naming the heads on the ring."""
    sketch = Sketch()
    for index, tied in enumerate(ties):
        left = index * 2000
        sketch.draw("PolyRes", db.Box(left, 0, left + 1000, 4000))
        for number, (down, head) in enumerate(((True, db.Box(left, -500, left + 1000, 0)),
                                               (False, db.Box(left, 4000, left + 1000, 4500)))):
            sketch.draw("GatPoly", head)
            sketch.draw("Cont", head.enlarged(-300, -150))
            sketch.draw("Metal1", head)
            sketch.pads.append(("D" if number in tied else f"N{index}_{number}", down, head))
    return sketch.ring()


@pytest.mark.parametrize("ties", [[(0,), (), (), (1,)], [(0, 1), (), (), (0, 1)]])
def test_resistor_row_with_dummies_passes(ties):
    assert resistor_row(ties).failures(("GUARD_RING", "END_DUMMIES")) == []


@pytest.mark.parametrize("ties, side", [([(0,), (), (), ()], "right"), ([(), (), (), (0,)], "left")])
def test_resistor_row_with_an_untied_end_fails(ties, side):
    (failure,) = resistor_row(ties).failures(("GUARD_RING", "END_DUMMIES"))
    assert failure.startswith(f"end dummies: no dummy at the {side} end of the resistor row")


@pytest.mark.parametrize("order", [1, -1])
def test_resistor_row_whose_end_unit_is_in_series_fails(order):
    sketch = resistor_row([(0,), (), (), (0,)])

    # the last body's open head joined to its neighbour's on Metal1, in either direction of the row
    first, second = (3, 2) if order > 0 else (0, 1)
    bridge = db.Box()
    for index in (first, second):
        bridge += db.Box(index * 2000, 4000, index * 2000 + 1000, 4500)
    sketch.draw("Metal1", bridge)
    (failure,) = sketch.failures(("GUARD_RING", "END_DUMMIES"))
    assert f"no dummy at the {'right' if order > 0 else 'left'} end" in failure


def test_single_resistor_needs_no_dummy():
    assert resistor_row([()]).failures(("GUARD_RING", "END_DUMMIES")) == []


def test_missing_ring_fails():
    sketch = Sketch().row("DAAD")
    assert "lie in no closed tap ring" in sketch.failures(("GUARD_RING",))[0]


def test_ring_with_one_grid_gap_in_its_metal_fails():
    (failure,) = Sketch().row("DAABBAAD").ring(metal_gap=True).failures(("GUARD_RING",))
    assert failure.startswith("guard ring: the ring at (") and "has Metal1 that is not closed" in failure


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_with_a_bare_side_fails(side):
    (failure,) = Sketch().row("DAABBAAD").ring(bare=side).failures(("GUARD_RING",))
    assert f"has no contact on its {side} side" in failure


@pytest.mark.parametrize("inner, outer", [(None, "left"), ("left", None)])
def test_gates_are_judged_by_their_innermost_ring(inner, outer):
    sketch = Sketch().row("DAAD").ring(bare=inner).ring(bare=outer)
    failures = sketch.failures(("GUARD_RING",))
    if inner is None:
        assert failures == []
    else:
        (failure,) = failures
        assert "has no contact on its left side" in failure


def test_ptap_ring_without_implant_fails():
    (failure,) = Sketch().row("DAAD").ring(implant=False).failures(("GUARD_RING",))
    assert "holds nmos gates and is not ptap" in failure


def two_rows():
    return Sketch().row("DABD", 0, pitch=STEP_X, side="down").row("DABD", HEIGHT + 2000, pitch=STEP_X, side="up")


def test_pair_in_two_rows_joined_on_metal3_passes():
    assert two_rows().join("A").join("B").ring().failures() == []


def test_pair_in_two_rows_not_joined_has_four_gate_nets():
    (failure,) = two_rows().ring().failures()
    assert "found 4 gate nets" in failure


# dummies

@pytest.mark.parametrize("order, side", [("DAAA", "right"), ("AAAD", "left")])
def test_row_with_a_real_end_gate_fails(order, side):
    (failure,) = Sketch().row(order).ring().failures(("END_DUMMIES",))
    assert failure.startswith(f"end dummies: no dummy at the {side} end")
    assert "is not tied to its ring" in failure


def test_rotated_row_names_its_top_end():
    (failure,) = Sketch(db.Trans(1, False, 9600, 0)).row("DAAA").ring().failures(("END_DUMMIES",))
    assert "no dummy at the top end" in failure


def test_row_without_ring_has_no_dummies():
    failures = Sketch().row("DAAD").failures(("END_DUMMIES",))
    assert len(failures) == 2 and all("is in no closed ring" in failure for failure in failures)


# centroids

@pytest.mark.parametrize("pitch, passes", [(STEP_X, True), (STEP_X + GAP, False)])
@pytest.mark.parametrize("order", ["DABD", "DBAD"])
def test_centroids_one_grid_step_apart_in_x(order, pitch, passes):
    failures = Sketch().row(order, pitch=pitch).ring().failures()
    if passes:
        assert failures == []
    else:
        (failure,) = failures
        assert f"{pitch / 1000:.4f} um apart in x" in failure


@pytest.mark.parametrize("offset, passes", [(STEP_Y, True), (STEP_Y + GAP, False)])
@pytest.mark.parametrize("lower", ["A", "B"])
def test_centroids_one_grid_step_apart_in_y(lower, offset, passes):
    upper = swapped(lower)
    sketch = Sketch().row(f"D{lower}D", 0, height=200, pitch=480, side="down")
    sketch.row(f"D{upper}D", offset, height=200, pitch=480, side="up").ring()
    failures = sketch.failures()
    if passes:
        assert failures == []
    else:
        (failure,) = failures
        assert f"{offset / 1000:.4f} um in y" in failure


@pytest.mark.parametrize("order", ["DABBAD", "DBAABD"])
def test_abba_passes_and_abab_fails(order):
    assert Sketch().row(order).ring().failures() == []
    mirrored = "D" + 2 * order[1:3] + "D"
    (failure,) = Sketch().row(mirrored).ring().failures()
    assert "0.8800 um apart in x" in failure


@pytest.mark.parametrize("order, count", [("DAAD", 1), ("DABCD", 3)])
def test_pair_with_other_than_two_gate_nets_fails(order, count):
    (failure,) = Sketch().row(order).ring().failures(("COMMON_CENTROID",))
    assert failure.startswith(f"common centroid: found {count} gate net")


def test_moments_of_an_l_shape():
    shape = db.Polygon([db.Point(0, 0), db.Point(0, 30), db.Point(10, 30), db.Point(10, 10), db.Point(20, 10),
                        db.Point(20, 0)])
    area, moment_x, moment_y = check.moments(shape)
    # a 10 by 30 column and a 10 by 10 foot, by hand
    assert area == 400
    assert (moment_x / area, moment_y / area) == (7.5, 12.5)


# what the primitives declare

@pytest.mark.parametrize("name", sorted(PRIMITIVES))
def test_declared_items_are_booleans(name):
    for item in check.ITEMS:
        assert getattr(PRIMITIVES[name], item, False) in (True, False)


@pytest.mark.parametrize("module", [mosfet, current_mirror], ids=lambda module: module.__name__)
def test_finger_rows_declare_ring_and_dummies(module):
    assert module.GUARD_RING and module.END_DUMMIES
    assert not getattr(module, "COMMON_CENTROID", False)


@pytest.mark.parametrize("name", sorted(PRIMITIVES))
def test_every_spiral_gets_the_shield_item(name):
    items = check.asked(PRIMITIVES[name])
    assert ("SPIRAL_SHIELD" in items) is ("SPIRAL" in items)
    assert ("SPIRAL" in items) is (name == "spiral")


# the command on files

def run(capsys, *arguments):
    code = check.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


def test_command_takes_items_from_the_primitive(tmp_path, capsys, monkeypatch):
    Sketch().row("DABD", pitch=STEP_X + GAP).ring().write(tmp_path)
    code, out = run(capsys, "--build", tmp_path, DESCRIPTION)
    assert code == 0 and "synthetic: pass (instance M1: guard ring, end dummies; RF rings)" in out

    monkeypatch.setattr(mosfet, "COMMON_CENTROID", True, raising=False)
    code, out = run(capsys, "--build", tmp_path, DESCRIPTION)
    assert code == 1 and "synthetic: instance M1: common centroid: gate centroids at" in out


def test_missing_layout_fails(tmp_path, capsys):
    code, out = run(capsys, "--build", tmp_path, DESCRIPTION)
    assert code == 1 and "synthetic: no layout" in out


def test_garbled_layout_fails(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "synthetic.gds").write_bytes(random.Random(7).randbytes(4096))
    code, out = run(capsys, "--build", tmp_path, DESCRIPTION)
    assert code == 1 and "can't be read" in out


def test_missing_description_fails(tmp_path, capsys):
    code, out = run(capsys, "--build", tmp_path, tmp_path / "absent.toml")
    assert code == 1 and "no such description" in out


def test_layout_without_the_instance_cell_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("synthetic")
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "synthetic.gds"))
    code, out = run(capsys, "--build", tmp_path, DESCRIPTION)
    assert code == 1 and "no cell synthetic_M1" in out


def test_instance_cell_not_placed_fails():
    sketch = Sketch().row("DAAD").ring()
    sketch.top.clear_insts()
    (failure,) = sketch.failures()
    assert "placed 0 times" in failure


def test_one_failing_cell_fails_the_run(tmp_path, capsys):
    Sketch().row("DAAA").ring().write(tmp_path)
    shutil.copy(BUILD / "gds" / "nmos8.gds", tmp_path / "gds")
    shutil.copy(BUILD / "records" / "nmos8.json", tmp_path / "records")
    code, out = run(capsys, "--build", tmp_path, ROOT / "designs" / "nmos8.toml", DESCRIPTION)
    assert code == 1
    assert "nmos8: pass" in out and "synthetic: instance M1: end dummies: no dummy at the right end" in out


# the built cells

def test_built_cells_pass():
    designs = laid_out_designs()
    assert designs
    result = subprocess.run([sys.executable, "-m", "rfcells.checks.layout", "--build", str(BUILD), *map(str, designs)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(designs)
    for path, line in zip(designs, lines):
        held = []
        for instance in description.read(path).instances:
            items = [check.ITEMS[item] for item in check.asked(PRIMITIVES[instance.primitive])]
            if items:
                held.append(f"instance {instance.name}: {', '.join(items)}; ")
        assert line.endswith(f": pass ({''.join(held)}RF rings)"), line


# spiral shields, on copies of the built cells

SHIELDED = "spiral_8n_shielded"
SHIELD = sg13g2.SHIELD


def um(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


class Built:
    """A built spiral cell, whose own Metal1 a test may change, checked for its shield against given devices."""

    def __init__(self, cell=SHIELDED):
        self.cell = cell
        self.layout = built_layout(cell)
        self.own = self.layout.cell(f"{cell}_L1")
        (self.placed,) = [inst for inst in self.layout.cell(cell).each_inst() if inst.cell.name == self.own.name]
        self.marker = db.Region(self.own.begin_shapes_rec(self.index("IND"))).bbox()
        self.ring = db.Region(self.own.shapes(self.index("Activ"))).merged()
        self.area = self.marker.enlarged(-SHIELD.edge, -SHIELD.edge)
        self.x0, self.y0 = self.marker.center().x, self.marker.center().y
        self.devices = built_record(cell).devices

    def index(self, name):
        return self.layout.layer(*sg13g2.LAYERS[name])

    def where(self, box):
        """A box of the cell's own frame as the check prints it, in the top cell."""
        return um(box.transformed(self.placed.trans))

    def metal(self, change):
        shapes = self.own.shapes(self.index("Metal1"))
        kept = change(db.Region(shapes).merged())
        shapes.clear()
        shapes.insert(kept)
        return self

    def add(self, *boxes):
        return self.metal(lambda metal: metal + db.Region(list(boxes)))

    def cut(self, *boxes):
        return self.metal(lambda metal: metal - db.Region(list(boxes)))

    def failures(self, devices=None):
        devices = self.devices if devices is None else devices
        return check.check_instance(self.layout, sg13g2, self.layout.cell(self.cell), self.own.name,
                                    ("SPIRAL_SHIELD",), devices=devices)

    def spiral(self):
        return f"spiral shield: the spiral at {self.where(self.marker)}"

    # places on the shield

    def hole(self):
        """The ring's hole, between its sides."""
        outer = self.ring.bbox()
        side = (self.ring & db.Region(db.Box(outer.left, self.y0, self.x0, self.y0 + 1))).bbox().width()
        return outer.enlarged(-side, -side)

    def bridge(self, height):
        """A box across the slot on the y axis that joins the strips beside it, its top at the given height."""
        span = SHIELD.first_centre + SHIELD.strip_width // 2
        return db.Box(self.x0 - span, height - SHIELD.strip_width, self.x0 + span, height)

    def top_flat(self, offset):
        """The outermost turn's top side where it crosses the vertical strip at the given offset from the y axis."""
        x = self.x0 + offset
        turns = db.Region(self.own.begin_shapes_rec(self.index("TopMetal2"))).merged()
        column = turns & db.Region(db.Box(x, self.y0, x + 1, self.marker.top))
        return max((polygon.bbox() for polygon in column.each()), key=lambda box: box.top)

    def notch(self, strip, width):
        """Metal1 cut from a vertical strip's centre line, width to the right, across the outermost top turn.

        Strip counts from the y axis. Under a pitch and half a strip width, both strips that the cut reaches
        keep part of their width, so nothing comes loose, and the Metal1 on the two sides stands width apart.
        The cut reaches half the space between turns past the turn, so it bares that turn only.
        """
        x = self.x0 + SHIELD.centres(self.marker.width())[strip]
        flat = self.top_flat(x - self.x0)
        margin = self.devices[0].params["s"] // 2
        return db.Box(x, flat.bottom - margin, x + width, flat.top + margin)


def test_built_shielded_spiral_passes():
    assert Built().failures() == []


def test_built_plain_spiral_passes():
    assert Built("spiral_8n").failures() == []


def test_shield_removed_fails():
    built = Built()
    built.metal(lambda metal: metal & built.ring)
    assert built.failures() == [f"{built.spiral()} has no shield, no Metal1 under its marker, and its record says "
                                "it is shielded"]


def test_metal1_under_a_plain_spiral_fails():
    built = Built("spiral_8n")
    piece = db.Box(built.x0 - 5000, built.y0 - 5000, built.x0 + 5000, built.y0 + 5000)
    built.add(piece)
    assert built.failures() == [f"{built.spiral()} has Metal1 under its marker at {built.where(piece)}, and its "
                                "record says it is unshielded"]


@pytest.mark.parametrize("shield", [0, None], ids=["zero", "left out"])
def test_shield_that_the_record_calls_plain_fails(shield):
    built = Built()
    (device,) = built.devices
    if shield is None:
        del device.params["shield"]
    else:
        device.params["shield"] = shield
    (failure,) = built.failures()
    assert failure.startswith(f"{built.spiral()} has Metal1 under its marker at ")
    assert failure.endswith("and its record says it is unshielded")


@pytest.mark.parametrize("edge", ["top", "bottom"])
def test_loop_closed_at_the_outer_edge_fails(edge):
    built = Built()
    slot = SHIELD.strip_gap // 2
    if edge == "top":
        built.add(built.bridge(built.area.top))
        hole = db.Box(built.x0 - slot, built.y0 + SHIELD.hub_half, built.x0 + slot, built.area.top - SHIELD.strip_width)
    else:
        built.add(built.bridge(built.area.bottom + SHIELD.strip_width))
        hole = db.Box(built.x0 - slot, built.area.bottom + SHIELD.strip_width, built.x0 + slot,
                      built.y0 - SHIELD.hub_half)
    assert built.failures() == [f"{built.spiral()} has 1 closed loop of Metal1 in its ring, ties and shield, round a "
                                f"hole at {built.where(hole)}"]


@pytest.mark.parametrize("longer", ["top", "bottom"])
def test_two_loops_name_the_larger_hole(longer):
    built = Built()
    middle_top = (built.y0 + built.area.top) // 2
    middle_bottom = (built.y0 + built.area.bottom) // 2 + SHIELD.strip_width
    top = built.area.top if longer == "top" else middle_top
    bottom = middle_bottom if longer == "top" else built.area.bottom + SHIELD.strip_width
    built.add(built.bridge(top), built.bridge(bottom))
    slot = SHIELD.strip_gap // 2
    if longer == "top":
        hole = db.Box(built.x0 - slot, built.y0 + SHIELD.hub_half, built.x0 + slot, top - SHIELD.strip_width)
    else:
        hole = db.Box(built.x0 - slot, bottom, built.x0 + slot, built.y0 - SHIELD.hub_half)
    (failure,) = built.failures()
    assert failure == f"{built.spiral()} has 2 closed loops of Metal1 in its ring, ties and shield, round a hole at " \
                      f"{built.where(hole)}"


def test_second_tie_closes_a_loop_through_the_ring():
    built = Built()
    ring = built.ring.bbox()
    built.add(db.Box(built.area.right - SHIELD.tie_width, ring.bottom, ring.right,
                     built.area.bottom + SHIELD.tie_width))

    # between the two ties, from the ring's bottom side up the slot to the hub
    hole = db.Box(built.area.left + SHIELD.tie_width, built.hole().bottom, built.area.right - SHIELD.tie_width,
                  built.y0 - SHIELD.hub_half)
    assert built.failures() == [f"{built.spiral()} has 1 closed loop of Metal1 in its ring, ties and shield, round a "
                                f"hole at {built.where(hole)}"]


def test_shielded_spiral_without_a_ring_fails():
    built = Built()
    built.own.shapes(built.index("Activ")).clear()
    assert built.failures() == [f"{built.spiral()} has no tap ring round it, and its shield must be tied to one"]


def test_tie_removed_fails():
    built = Built()
    built.metal(lambda metal: metal - (db.Region(built.hole()) - db.Region(built.marker)))
    (failure,) = built.failures()
    assert failure == (f"{built.spiral()} has its shield at {built.where(built.area)} not tied, no Metal1 joins it to "
                       f"the ring at {built.where(built.ring.bbox())}")


def test_ring_closed_round_a_plain_spiral_fails():
    built = Built("spiral_8n")
    ring = built.ring.bbox()
    built.add(db.Box(built.x0 - sg13g2.SPIRAL_RING_GAP, built.hole().top, built.x0 + sg13g2.SPIRAL_RING_GAP, ring.top))
    assert built.failures() == [f"{built.spiral()} has 1 closed loop of Metal1 in its ring, round a hole at "
                                f"{built.where(built.hole())}"]


@pytest.mark.parametrize("quadrant", [(1, 1), (-1, -1)], ids=["north-east", "south-west"])
def test_shield_split_in_two_fails(quadrant):
    built = Built()
    sx, sy = quadrant
    reach = SHIELD.hub_half
    built.cut(db.Box(built.x0, built.y0, built.x0 + sx * reach, built.y0 + sy * reach))

    # the comb cut off the hub fills its quadrant out to the shield's corner
    slot = SHIELD.strip_gap // 2
    corner = db.Point(built.area.right if sx > 0 else built.area.left, built.area.top if sy > 0 else built.area.bottom)
    comb = db.Box(db.Point(built.x0 + sx * slot, built.y0 + sy * slot), corner)
    assert built.failures() == [f"{built.spiral()} has its shield in 2 pieces of Metal1 under its marker, the largest "
                                f"at {built.where(built.area)} and the next at {built.where(comb)}"]


# gaps in the shield under the turns, at the tenth strip from the y axis, where the top side is a flat

STRIP = 10


@pytest.mark.parametrize("width, passes", [(SHIELD.pitch - sg13g2.GRID, True), (SHIELD.pitch, True),
                                           (SHIELD.pitch + sg13g2.GRID, False)])
def test_gap_under_the_turns_just_past_one_pitch_fails(width, passes):
    built = Built()
    notch = built.notch(STRIP, width)
    built.cut(notch)
    failures = built.failures()
    if passes:
        assert failures == []
    else:
        flat = built.top_flat(notch.left - built.x0)
        bare = db.Box(notch.left, flat.bottom, notch.right, flat.top)
        assert failures == [f"{built.spiral()} has 1 part of its turns' TopMetal2 over gaps in its shield "
                            f"wider than one strip pitch (3.34 um), the largest at {built.where(bare)}"]


@pytest.mark.parametrize("wider", [0, 1])
def test_two_gaps_name_the_wider(wider):
    built = Built()
    widths = [SHIELD.pitch + sg13g2.GRID, SHIELD.pitch + SHIELD.strip_width // 4]
    if wider == 0:
        widths.reverse()
    notches = [built.notch(STRIP, widths[0]), built.notch(STRIP + 4, widths[1])]
    built.cut(*notches)
    notch = notches[wider]
    flat = built.top_flat(notch.left - built.x0)
    bare = db.Box(notch.left, flat.bottom, notch.right, flat.top)
    assert built.failures() == [f"{built.spiral()} has 2 parts of its turns' TopMetal2 over gaps in its "
                                f"shield wider than one strip pitch (3.34 um), the largest at {built.where(bare)}"]


# the record

def test_record_without_the_spiral_fails():
    assert Built().failures([]) == ["spiral shield: the record holds 0 inductor2 devices of the instance and the cell "
                                    "1 inductor markers, and a spiral instance has one of each"]


def test_no_record_of_the_devices_fails():
    built = Built()
    found = check.check_instance(built.layout, sg13g2, built.layout.cell(built.cell), built.own.name,
                                 ("SPIRAL_SHIELD",))
    assert found == ["spiral shield: no record of the instance's devices, so the check can't tell whether its spiral "
                     "is shielded"]


def shielded_build(folder, record):
    """The built spiral_8n_shielded layout in a folder of its own, with the given record bytes or none."""
    built_layout(SHIELDED)
    (folder / "gds").mkdir()
    shutil.copy(BUILD / "gds" / f"{SHIELDED}.gds", folder / "gds")
    if record is not None:
        (folder / "records").mkdir()
        (folder / "records" / f"{SHIELDED}.json").write_bytes(record)
    return ROOT / "designs" / f"{SHIELDED}.toml"


def test_command_checks_the_shield(tmp_path, capsys):
    built_record(SHIELDED)
    design = shielded_build(tmp_path, (BUILD / "records" / f"{SHIELDED}.json").read_bytes())
    code, out = run(capsys, "--build", tmp_path, design)
    assert code == 0 and out == f"{SHIELDED}: pass (instance L1: spiral continuity, spiral shield; RF rings)\n"


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    design = shielded_build(tmp_path, None)
    code, out = run(capsys, "--build", tmp_path, design)
    path = tmp_path / "records" / f"{SHIELDED}.json"
    assert code == 1
    assert out.splitlines()[0] == (f"{SHIELDED}: instance L1: spiral shield: no record {path}, which lists the "
                                   "cell's devices")


def with_device(data, **changed):
    """The record with its one device's fields changed, a shield value going into its parameters."""
    (device,) = data["devices"]
    if "shield" in changed:
        device["params"]["shield"] = changed.pop("shield")
    device.update(changed)
    return data


@pytest.mark.parametrize("change, says", [
    (lambda data: random.Random(13).randbytes(512), "can't be read (UnicodeDecodeError"),
    (lambda data: b"{not json", "can't be read (JSONDecodeError"),
    (lambda data: [1, 2], "can't be read (TypeError"),
    (lambda data: {key: value for key, value in data.items() if key != "devices"}, "can't be read (KeyError"),
    (lambda data: dict(data, cell="spiral_8n"), "is of cell 'spiral_8n', not spiral_8n_shielded"),
    (lambda data: with_device(data, shield=2), "device L1_L1 has shield=2 in the record, not 0 or 1"),
    (lambda data: with_device(data, shield="yes"), "device L1_L1 has shield='yes' in the record, not 0 or 1"),
    (lambda data: with_device(data, shield=True), "device L1_L1 has shield=True in the record, not 0 or 1"),
    (lambda data: with_device(data, params=[1]), "device L1_L1 has parameters [1] in the record, not a table"),
], ids=["bytes", "not json", "list", "no devices", "other cell", "two", "word", "true", "parameters a list"])
def test_command_fails_on_a_garbled_record(tmp_path, capsys, change, says):
    built_record(SHIELDED)
    changed = change(json.loads((BUILD / "records" / f"{SHIELDED}.json").read_text()))
    record = changed if isinstance(changed, bytes) else json.dumps(changed).encode()
    design = shielded_build(tmp_path, record)
    code, out = run(capsys, "--build", tmp_path, design)
    assert code == 1
    (failure,) = [line for line in out.splitlines() if "spiral shield" in line]
    assert failure.startswith(f"{SHIELDED}: instance L1: spiral shield: ") and says in failure
