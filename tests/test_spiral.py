"""Spiral: refused sizes, the built record, netlist, ring and shield, and the continuity check on built and broken
copies."""

import random

import klayout.db as db
import pytest

from conftest import BUILD, ROOT, assert_refused, built_layout, built_record
from rfcells import description
from rfcells.cells import spiral
from rfcells.cells.spiral import Measured, Spiral
from rfcells.checks import layout as check
from rfcells.kit import sg13g2
from rfcells.parameters import SizeError, micrometres

DESIGNS = {path.stem: description.read(path) for path in sorted((ROOT / "designs").glob("spiral_*.toml"))}
CELLS = sorted(DESIGNS)


def given(cell):
    return DESIGNS[cell].instances[0].parameters


# a one-turn spiral has no crossover, so no via array and no second piece
CROSSED = [cell for cell in CELLS if given(cell)["nr_r"] > 1]
SHIELDED = [cell for cell in CELLS if given(cell)["shield"]]


# refused sizes

def parameters(**changed):
    sizes = {"w": 8000, "s": 2100, "d": 130_000, "nr_r": 4, "clearance": 2000}
    sizes.update(changed)
    return sizes


@pytest.mark.parametrize("changed, parameter", [
    ({"w": 1990}, "w"),
    ({"w": 8005}, "w"),
    ({"s": 2095}, "s"),
    ({"s": 2102}, "s"),
    ({"d": 15_470}, "d"),
    ({"d": 130_005}, "d"),
    ({"nr_r": 0}, "nr_r"),
    ({"clearance": 235}, "clearance"),
    ({"clearance": 2002}, "clearance"),
])
def test_refused_spiral_names_its_parameter(changed, parameter):
    assert_refused(spiral, parameters(**changed), parameter)


@pytest.mark.parametrize("changed", [{"w": 2000}, {"s": 2100}, {"s": 2105}, {"d": 15_480}, {"nr_r": 1},
                                     {"clearance": 240}])
def test_sizes_at_the_limits_pass_the_checks(changed):
    sizes = parameters(**changed)
    Spiral(kit=sg13g2, width=sizes["w"], space=sizes["s"], diameter=sizes["d"], turns=sizes["nr_r"],
           clearance=sizes["clearance"])


def measured(widths=None, gaps=None, inner=130_000, area=sg13g2.NOFILL_LARGEST_AREA):
    """What the PCell would draw across its middle for the default sizes, two sides of four turns."""
    side_gaps = [2110] * 3
    return Measured(marker=db.Box(), area=area, pins={}, pin_layer="TopMetal1", widths=widths or [8000] * 8,
                    gaps=gaps or side_gaps + [inner] + side_gaps, inner=inner)


def compared(drawn):
    sizes = parameters()
    Spiral(kit=sg13g2, width=sizes["w"], space=sizes["s"], diameter=sizes["d"], turns=sizes["nr_r"],
           clearance=sizes["clearance"]).compare(drawn)


@pytest.mark.parametrize("drawn", [measured(), measured(gaps=[2100] * 3 + [130_000] + [2110] * 3)])
def test_drawn_as_asked_passes(drawn):
    compared(drawn)


@pytest.mark.parametrize("drawn, parameter", [
    (measured(inner=176_260), "d"),
    (measured(inner=129_990), "d"),
    (measured(widths=[8000] * 7 + [7990]), "w"),
    (measured(widths=[7990] + [8000] * 7), "w"),
    (measured(widths=[8000] * 6), "nr_r"),
    (measured(gaps=[2115] + [2110] * 2 + [130_000] + [2110] * 3), "s"),
    (measured(gaps=[2110] * 3 + [130_000] + [2110] * 2 + [2095]), "s"),
    (measured(area=sg13g2.NOFILL_LARGEST_AREA + 1), "d"),
])
def test_drawn_other_than_asked_is_refused(drawn, parameter):
    with pytest.raises(SizeError) as error:
        compared(drawn)
    assert error.value.parameter == parameter


# the built cells

read_layout = built_layout


def layer(layout, name):
    return layout.layer(*sg13g2.LAYERS[name])


def drawn(layout, cell, name):
    """A layer of the spiral's own cell, the PCell's turns below it included."""
    return db.Region(cell.begin_shapes_rec(layer(layout, name)))


@pytest.mark.parametrize("cell", CELLS)
def test_record_holds_one_inductor2_with_the_asked_sizes(cell):
    record = built_record(cell)
    sizes = given(cell)
    (device,) = record.devices
    assert device.model == "inductor2"
    assert device.terminals == {"p": "P", "m": "M", "sub": "VSS"}
    expected = {"w": sizes["w"], "s": sizes["s"], "d": sizes["d"], "nr_r": sizes["nr_r"]}
    if sizes["shield"]:
        expected["shield"] = 1
    assert device.params == expected
    assert record.ring_net == "VSS"
    pin_layer = "TopMetal2" if sizes["nr_r"] == 1 else "TopMetal1"
    assert {pin.name: pin.layer for pin in record.pins} == {"P": pin_layer, "M": pin_layer, "VSS": "Metal1"}


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_line(cell):
    path = BUILD / "netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    sizes = given(cell)
    line = (f"XL1_L1 P M VSS inductor2 w={micrometres(sizes['w'])} s={micrometres(sizes['s'])} "
            f"d={micrometres(sizes['d'])} nr_r={sizes['nr_r']}" + (" shield=1" if sizes["shield"] else ""))
    assert [text for text in path.read_text().splitlines() if text.startswith("X")] == [line]


@pytest.mark.parametrize("cell", CELLS)
def test_ring_stands_its_clearance_off_the_marker_and_holds_only_the_spiral(cell):
    layout = read_layout(cell)
    own = layout.cell(f"{cell}_L1")
    marker = drawn(layout, own, "IND")
    pins = drawn(layout, own, "IND.pin")
    taps = db.Region(own.shapes(layer(layout, "Activ"))).merged()
    (ring,) = list(taps.each())
    assert ring.holes() == 0
    clearance = given(cell)["clearance"]
    width = ring.bbox().width() - (marker + pins).bbox().enlarged(clearance, clearance).width()
    hole = ring.bbox().enlarged(-width // 2, -width // 2)
    assert hole == (marker + pins).bbox().enlarged(clearance, clearance)
    assert built_record(cell).ring == (ring.bbox().width(), ring.bbox().height())

    # one gap, in the top side, through every conductor of the ring
    gap = db.Region(db.Box(ring.bbox().left, hole.top, ring.bbox().right, ring.bbox().top)) - taps
    assert gap.merged().count() == 1
    assert gap.bbox().width() == sg13g2.SPIRAL_RING_GAP
    implant = sg13g2.RULES["pSD.c1"]
    for name, grow in (("Metal1", 0), ("Cont", 0), ("pSD", -implant)):
        cut = gap.sized(grow, 0)
        assert (db.Region(own.shapes(layer(layout, name))) & cut).is_empty(), f"{name} bridges the ring's gap"

    # the cell's own shapes inside the ring are the two stubs and the shield only
    pin_layer = "TopMetal2" if given(cell)["nr_r"] == 1 else "TopMetal1"
    implant = sg13g2.RULES["pSD.c1"]
    inside = db.Region(hole.enlarged(-implant, -implant))
    for index in layout.layer_indexes():
        found = db.Region(own.shapes(index)) & inside
        info = layout.get_info(index)
        if info.is_equivalent(db.LayerInfo(*sg13g2.LAYERS[pin_layer])):
            assert found.merged().count() == 2
        elif given(cell)["shield"] and info.is_equivalent(db.LayerInfo(*sg13g2.LAYERS[sg13g2.SHIELD.layer])):
            assert found.merged().count() == 1
        else:
            assert found.is_empty(), f"{layout.get_info(index)} inside the ring"


# the shield as built

def triangles(marker):
    """The four triangles between the marker's diagonals, each by the side that it faces."""
    centre = marker.center()
    corners = {"north": (marker.p1.x, marker.p2.y, marker.p2.x, marker.p2.y),
               "south": (marker.p1.x, marker.p1.y, marker.p2.x, marker.p1.y),
               "east": (marker.p2.x, marker.p1.y, marker.p2.x, marker.p2.y),
               "west": (marker.p1.x, marker.p1.y, marker.p1.x, marker.p2.y)}
    return {side: db.Polygon([db.Point(x1, y1), db.Point(x2, y2), centre])
            for side, (x1, y1, x2, y2) in corners.items()}


def flats(turns, triangle, horizontal, width):
    """The turns' straight runs along the triangle's outer side, cut back by two turn widths at each end.

    An opening along the side with a segment of two turn widths keeps the runs and drops the 45 degree corners,
    the crossings and the sides across, none of which reaches that far along it. What it keeps of a run next to
    a bend is slanted, and the cut-back clears that.
    """
    if horizontal:
        opened = turns.sized(-width, 0, 2).sized(width, 0, 2)
    else:
        opened = turns.sized(0, -width, 2).sized(0, width, 2)
    runs = []
    for polygon in opened.each():
        box = polygon.bbox()
        if not triangle.inside(box.center()):
            continue
        cut_back = box.enlarged(-2 * width, 0) if horizontal else box.enlarged(0, -2 * width)
        core = db.Region(polygon) & db.Region(cut_back)
        runs += [piece.bbox() for piece in core.each()]
    return runs


@pytest.mark.parametrize("side", ["north", "south", "east", "west"])
@pytest.mark.parametrize("cell", SHIELDED)
def test_strips_cross_the_flats_of_the_turns_at_right_angles(cell, side):
    layout = read_layout(cell)
    own = layout.cell(f"{cell}_L1")
    marker = drawn(layout, own, "IND").bbox()
    turns = drawn(layout, own, "TopMetal2").merged()
    metal = drawn(layout, own, "Metal1").merged()
    shield = sg13g2.SHIELD
    width = given(cell)["w"]
    horizontal = side in ("north", "south")

    runs = flats(turns, triangles(marker)[side], horizontal, width)
    assert len(runs) >= given(cell)["nr_r"]
    for run in runs:
        assert (db.Region(run) - turns).is_empty()
        across = run.height() if horizontal else run.width()
        length = run.width() if horizontal else run.height()

        # a strip every pitch, each spanning the run from edge to edge and one strip width along it
        pieces = list((metal & db.Region(run)).each())
        assert length / shield.pitch - 1 <= len(pieces) <= length / shield.pitch + 2
        for piece in pieces:
            box = piece.bbox()
            assert piece.is_box()
            assert (box.height() if horizontal else box.width()) == across
            assert (box.width() if horizontal else box.height()) <= shield.strip_width


@pytest.mark.parametrize("cell", SHIELDED)
def test_shield_ties_and_ring_merge_into_one_piece_without_a_hole(cell):
    layout = read_layout(cell)
    own = layout.cell(f"{cell}_L1")
    marker = drawn(layout, own, "IND")
    ring = db.Region(own.shapes(layer(layout, "Activ")))
    metal = drawn(layout, own, "Metal1").merged()
    (piece,) = list(metal.each())
    assert piece.holes() == 0
    assert not db.Region(piece).overlapping(marker).is_empty()
    assert not db.Region(piece).overlapping(ring).is_empty()
    assert (metal & marker).merged().count() == 1


# the continuity check

def spiral_cell(layout):
    (found,) = [cell for cell in layout.each_cell() if cell.name.startswith("inductor2")]
    return found


def continuity(layout, cell, turns=None):
    turns = given(cell)["nr_r"] if turns is None else turns
    return check.check_instance(layout, sg13g2, layout.cell(cell), f"{cell}_L1", ("SPIRAL",), {"nr_r": turns})


def via_arrays(layout):
    """The PCell's TopVia2 arrays, each a list of its cuts, from the lowest to the highest."""
    shapes = spiral_cell(layout).shapes(layer(layout, "TopVia2"))
    blobs = db.Region(shapes).sized(sg13g2.RULES["TM2.b"] // 2).merged()
    arrays = []
    for blob in sorted(blobs.each(), key=lambda polygon: polygon.bbox().top):
        arrays.append([shape for shape in shapes.each() if blob.bbox().contains(shape.bbox().center())])
    return shapes, arrays


def replace_top_metal2(layout, change):
    shapes = spiral_cell(layout).shapes(layer(layout, "TopMetal2"))
    metal = change(db.Region(shapes).merged())
    shapes.clear()
    shapes.insert(metal)


def outer_left_side(layout, cell):
    """Box across the outermost turn's left side at the marker's middle, two grid steps tall."""
    own = spiral_cell(layout)
    marker = db.Region(own.shapes(layer(layout, "IND"))).bbox()
    metal = db.Region(own.shapes(layer(layout, "TopMetal2"))).bbox()
    middle = marker.center().y
    return db.Box(metal.left, middle, metal.left + given(cell)["w"], middle + 2000)


@pytest.mark.parametrize("cell", CELLS)
def test_built_spiral_is_continuous(cell):
    assert continuity(read_layout(cell), cell) == []


@pytest.mark.parametrize("cell", CROSSED)
@pytest.mark.parametrize("which", [0, -1], ids=["lowest", "highest"])
def test_spiral_with_one_via_array_removed_is_open(cell, which):
    layout = read_layout(cell)
    shapes, arrays = via_arrays(layout)
    assert len(arrays) >= 2
    for shape in arrays[which]:
        shapes.erase(shape)
    (failure,) = continuity(layout, cell)
    assert failure.startswith("spiral continuity: the spiral at (")
    assert "is open between LA and LB" in failure


@pytest.mark.parametrize("cell", CELLS)
def test_spiral_with_one_turn_cut_is_open_with_one_piece_more(cell):
    layout = read_layout(cell)
    cut = outer_left_side(layout, cell)
    replace_top_metal2(layout, lambda metal: metal - db.Region(cut))
    turns = given(cell)["nr_r"]
    failures = continuity(layout, cell)
    assert len(failures) == 2
    assert f"has {turns + 1} pieces of TopMetal2 inside its marker, and nr_r is {turns}" in failures[0]
    assert "is open between LA and LB" in failures[1]


def bridge_between_pieces(layout):
    """Box across the gap between the outermost two neighbouring sides that lie on different pieces."""
    own = spiral_cell(layout)
    marker = db.Region(own.shapes(layer(layout, "IND"))).bbox()
    pieces = list(db.Region(own.shapes(layer(layout, "TopMetal2"))).merged().each())
    middle = marker.center().y
    row = db.Region(db.Box(marker.left, middle, marker.right, middle + 2000))
    sides = []
    for index, piece in enumerate(pieces):
        sides += [(polygon.bbox(), index) for polygon in (db.Region(piece) & row).each()]
    sides.sort(key=lambda side: side[0].left)
    for (left, first), (right, second) in zip(sides, sides[1:]):
        if first != second:
            return db.Box(left.left, left.bottom, right.right, left.top)
    raise AssertionError("every side across the middle lies on one piece")


@pytest.mark.parametrize("cell", CROSSED)
def test_spiral_with_two_turns_shorted_has_one_piece_less(cell):
    layout = read_layout(cell)
    sizes = given(cell)
    bridge = bridge_between_pieces(layout)
    replace_top_metal2(layout, lambda metal: metal + db.Region(bridge))
    turns = sizes["nr_r"]
    assert continuity(layout, cell) == [f"spiral continuity: the spiral at {marker_box(layout, cell)} has "
                                        f"{turns - 1} pieces of TopMetal2 inside its marker, and nr_r is {turns}"]


def marker_box(layout, cell):
    top = layout.cell(cell)
    (placed,) = [inst for inst in top.each_inst() if inst.cell.name == f"{cell}_L1"]
    box = db.Region(layout.cell(f"{cell}_L1").begin_shapes_rec(layer(layout, "IND"))).bbox()
    box = box.transformed(placed.cplx_trans)
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


@pytest.mark.parametrize("off", [-1, 1])
def test_description_with_another_turn_count_fails(off):
    cell = "spiral_4n"
    turns = given(cell)["nr_r"]
    (failure,) = continuity(read_layout(cell), cell, turns + off)
    assert f"has {turns} pieces of TopMetal2 inside its marker, and nr_r is {turns + off}" in failure


def test_spiral_without_pin_labels_fails():
    cell = "spiral_4n"
    layout = read_layout(cell)
    spiral_cell(layout).shapes(layer(layout, "IND.text")).clear()
    (failure,) = continuity(layout, cell)
    assert "has 0 LA pins on its marker, not one" in failure


def test_cell_without_a_marker_fails():
    cell = "spiral_4n"
    layout = read_layout(cell)
    spiral_cell(layout).shapes(layer(layout, "IND")).clear()
    assert continuity(layout, cell) == [f"cell {cell}_L1 has no gate, GatPoly over Activ, no resistor body on "
                                        "PolyRes and no inductor marker"]


def test_spiral_without_a_turn_count_fails():
    cell = "spiral_4n"
    layout = read_layout(cell)
    found = check.check_instance(layout, sg13g2, layout.cell(cell), f"{cell}_L1", ("SPIRAL",), {})
    assert found == [f"cell {cell}_L1 is checked as a spiral, and its description gives no whole nr_r"]


def run(capsys, *arguments):
    code = check.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


def test_command_checks_continuity_of_a_spiral(capsys):
    read_layout("spiral_4n")
    code, out = run(capsys, "--build", BUILD, ROOT / "designs" / "spiral_4n.toml")
    assert code == 0 and "spiral_4n: pass (instance L1: spiral continuity, spiral shield; RF rings)" in out


def test_command_fails_on_a_missing_spiral_layout(tmp_path, capsys):
    code, out = run(capsys, "--build", tmp_path, ROOT / "designs" / "spiral_4n.toml")
    assert code == 1 and "spiral_4n: no layout" in out


def test_command_fails_on_a_garbled_spiral_layout(tmp_path, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "spiral_4n.gds").write_bytes(random.Random(11).randbytes(4096))
    code, out = run(capsys, "--build", tmp_path, ROOT / "designs" / "spiral_4n.toml")
    assert code == 1 and "can't be read" in out


def test_ringed_row_without_a_marker_fails_as_a_spiral():
    from test_layout_check import Sketch

    sketch = Sketch().row("DAAD").ring()
    found = check.check_instance(sketch.layout, sg13g2, sketch.top, "synthetic_M1", ("SPIRAL",), {"nr_r": 2})
    assert found == ["spiral continuity: the cell holds no inductor marker"]
