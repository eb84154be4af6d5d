import json

import klayout.db as db
import pytest

from conftest import CASES, build_cell
from rfcells import tiler
from rfcells.cells.geometry import Drawing
from rfcells.description import Net
from rfcells.kit import sg13g2
from rfcells.record import Pin


def block(drawing, name, metal_box):
    cell = drawing.layout.create_cell(name)
    drawing.box(cell, "Metal2", db.Box(*metal_box))
    return cell


@pytest.mark.parametrize("orientation", list(tiler.ROTATIONS))
def test_placement_puts_the_corner_on_the_slot(orientation):
    layout = db.Layout()
    cell = block(Drawing(layout, sg13g2), "a", (130, -70, 2130, 930))
    trans = tiler.placement(cell, (3, 5), orientation, sg13g2.PLACEMENT_GRID)
    corner = cell.bbox().transformed(trans).p1
    assert (corner.x, corner.y) == (3 * sg13g2.PLACEMENT_GRID[0], 5 * sg13g2.PLACEMENT_GRID[1])


def two_blocks(first_box, second_box):
    drawing = Drawing(db.Layout(), sg13g2)
    top = drawing.layout.create_cell("top")
    owners = {}
    for name, metal in (("A", first_box), ("B", second_box)):
        owners[name] = top.insert(db.CellInstArray(block(drawing, name, metal).cell_index(), db.Trans()))
    return drawing, top, owners


def pins(boxes, nets=("N", "N"), layers=("Metal2", "Metal2")):
    return {f"{name}.P": Pin(net, layer, box) for name, box, net, layer in zip("AB", boxes, nets, layers)}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_strap_joins_pins_in_one_row_in_either_order(order):
    boxes = {"A": (0, 0, 1000, 800), "B": (5000, 200, 6000, 1000)}
    drawing, top, owners = two_blocks(boxes["A"], boxes["B"])
    ordered = {f"{name}.P": Pin("N", "Metal2", boxes[name]) for name in order}
    tiler.strap(drawing, top, Net("N", list(ordered), "Metal2", 500), ordered, owners)
    (shape,) = list(top.shapes(drawing.layer("Metal2")).each())
    assert shape.box == db.Box(0, 250, 6000, 750)


def test_pins_in_different_rows_stop_the_build():
    boxes = [(0, 0, 1000, 800), (5000, 600, 6000, 1400)]
    drawing, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="net N has no row 500 nm wide"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), pins(boxes), owners)


def test_row_just_wide_enough_takes_the_strap():
    boxes = [(0, 0, 1000, 800), (5000, 300, 6000, 1300)]
    drawing, top, owners = two_blocks(*boxes)
    tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), pins(boxes), owners)
    assert top.shapes(drawing.layer("Metal2")).size() == 1


def test_foreign_metal_blocks_the_strap_and_names_its_instance():
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    wall = block(drawing, "wall", (2500, -1000, 3000, 2000))
    owners["W1"] = top.insert(db.CellInstArray(wall.cell_index(), db.Trans()))
    with pytest.raises(tiler.TilerError, match="net N is blocked by instance W1"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), pins(boxes), owners)


def test_strap_on_another_layer_is_refused():
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="Metal2 only"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"], "Metal3"), pins(boxes), owners)


@pytest.mark.parametrize("width, allowed", [(199, False), (200, True)])
def test_strap_narrower_than_the_metal2_rule_is_refused(width, allowed):
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    net = Net("N", ["A.P", "B.P"], "Metal2", width)
    if allowed:
        tiler.strap(drawing, top, net, pins(boxes), owners)
        assert top.shapes(drawing.layer("Metal2")).size() == 1
    else:
        with pytest.raises(tiler.TilerError, match="199 nm strap, under the 200 nm Metal2 width of rule M2.a"):
            tiler.strap(drawing, top, net, pins(boxes), owners)


@pytest.mark.parametrize("width, edges", [(302, None), (305, (245, 550))])
def test_strap_stays_on_the_grid(width, edges):
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    net = Net("N", ["A.P", "B.P"], "Metal2", width)
    if edges is None:
        with pytest.raises(tiler.TilerError, match="302 nm strap, off the 5 nm grid"):
            tiler.strap(drawing, top, net, pins(boxes), owners)
    else:
        tiler.strap(drawing, top, net, pins(boxes), owners)
        (shape,) = list(top.shapes(drawing.layer("Metal2")).each())
        assert (shape.box.bottom, shape.box.top) == edges


@pytest.mark.parametrize("layers", [("Metal1", "Metal2"), ("Metal2", "Metal1")])
def test_strap_over_a_metal1_pin_is_refused(layers):
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="on Metal1, and the simple strap joins Metal2 pins only"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), pins(boxes, layers=layers), owners)


@pytest.mark.parametrize("nets, stranger", [(("N", "M"), "B.P"), (("M", "N"), "A.P")])
def test_strap_between_two_nets_is_refused(nets, stranger):
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match=f"net N joins pin {stranger}, which carries net M"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), pins(boxes, nets=nets), owners)


def test_two_devices_joined_by_one_strap_build(kit_root, tmp_path):
    result = build_cell(CASES / "descriptions" / "pair_strap.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "pair_strap.gds"))
    top = layout.cell("pair_strap")
    straps = [shape.box for shape in top.shapes(layout.layer(*sg13g2.LAYERS["Metal2"])).each()]
    assert len(straps) == 1 and straps[0].height() == 300
    record = json.loads((tmp_path / "records" / "pair_strap.json").read_text())
    assert len(record["devices"]) == 6


@pytest.mark.parametrize("case, message", [
    ("pair_overlap", "instances M1 and M2 overlap"),
    ("pair_two_nets", "net D joins pin M2.S, which carries net S"),
    ("pair_metal1_pins", "net G joins pin M1.G on Metal1, and the simple strap joins Metal2 pins only"),
    ("pair_missing_pin", "net D names no pin M2.X"),
    ("pair_narrow_strap", "net D asks for a 199 nm strap, under the 200 nm Metal2 width of rule M2.a"),
])
def test_refused_layout_stops_the_build_and_names_the_file(kit_root, tmp_path, case, message):
    path = CASES / "descriptions" / f"{case}.toml"
    result = build_cell(path, tmp_path)
    assert result.returncode != 0
    assert f"error: {path}: {message}" in result.stderr
    assert not (tmp_path / "gds").exists()
