import klayout.db as db
import pytest

from rfcells import tiler
from rfcells.cells.geometry import Drawing
from rfcells.description import Net
from rfcells.kit import sg13g2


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


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_strap_joins_pins_in_one_row_in_either_order(order):
    boxes = {"A": (0, 0, 1000, 800), "B": (5000, 200, 6000, 1000)}
    drawing, top, owners = two_blocks(boxes["A"], boxes["B"])
    tiler.strap(drawing, top, Net("N", [f"{name}.P" for name in order], "Metal2", 500), [boxes[n] for n in order], owners)
    (shape,) = list(top.shapes(drawing.layer("Metal2")).each())
    assert shape.box == db.Box(0, 250, 6000, 750)


def test_pins_in_different_rows_stop_the_build():
    boxes = [(0, 0, 1000, 800), (5000, 600, 6000, 1400)]
    drawing, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="net N has no row 500 nm wide"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), boxes, owners)


def test_row_just_wide_enough_takes_the_strap():
    boxes = [(0, 0, 1000, 800), (5000, 300, 6000, 1300)]
    drawing, top, owners = two_blocks(*boxes)
    tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), boxes, owners)
    assert top.shapes(drawing.layer("Metal2")).size() == 1


def test_foreign_metal_blocks_the_strap_and_names_its_instance():
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    wall = block(drawing, "wall", (2500, -1000, 3000, 2000))
    owners["W1"] = top.insert(db.CellInstArray(wall.cell_index(), db.Trans()))
    with pytest.raises(tiler.TilerError, match="net N is blocked by instance W1"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"]), boxes, owners)


def test_strap_on_another_layer_is_refused():
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="Metal2 only"):
        tiler.strap(drawing, top, Net("N", ["A.P", "B.P"], "Metal3"), boxes, owners)
