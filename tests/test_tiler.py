import klayout.db as db
import pytest

from rfcells import tiler
from rfcells.cells.geometry import layer
from rfcells.description import Net
from rfcells.kit import sg13g2


def block(layout, name, metal_box):
    cell = layout.create_cell(name)
    cell.shapes(layer(layout, "Metal2")).insert(db.Box(*metal_box))
    return cell


@pytest.mark.parametrize("orientation", list(tiler.ROTATIONS))
def test_placement_puts_the_corner_on_the_slot(orientation):
    layout = db.Layout()
    cell = block(layout, "a", (130, -70, 2130, 930))
    trans = tiler.placement(cell, (3, 5), orientation)
    corner = cell.bbox().transformed(trans).p1
    assert (corner.x, corner.y) == (3 * sg13g2.PLACEMENT_GRID[0], 5 * sg13g2.PLACEMENT_GRID[1])


def two_blocks(first_box, second_box):
    layout = db.Layout()
    top = layout.create_cell("top")
    owners = {}
    for name, metal in (("A", first_box), ("B", second_box)):
        owners[name] = top.insert(db.CellInstArray(block(layout, name, metal).cell_index(), db.Trans()))
    return layout, top, owners


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_strap_joins_pins_in_one_row_in_either_order(order):
    boxes = {"A": (0, 0, 1000, 800), "B": (5000, 200, 6000, 1000)}
    layout, top, owners = two_blocks(boxes["A"], boxes["B"])
    tiler.strap(layout, top, Net("N", [f"{name}.P" for name in order], "Metal2", 0.5), [boxes[n] for n in order], owners)
    (shape,) = list(top.shapes(layer(layout, "Metal2")).each())
    assert shape.box == db.Box(0, 250, 6000, 750)


def test_pins_in_different_rows_stop_the_build():
    boxes = [(0, 0, 1000, 800), (5000, 600, 6000, 1400)]
    layout, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="net N: its pins share no row 500 nm wide"):
        tiler.strap(layout, top, Net("N", ["A.P", "B.P"]), boxes, owners)


def test_row_just_wide_enough_takes_the_strap():
    boxes = [(0, 0, 1000, 800), (5000, 300, 6000, 1300)]
    layout, top, owners = two_blocks(*boxes)
    tiler.strap(layout, top, Net("N", ["A.P", "B.P"]), boxes, owners)
    assert top.shapes(layer(layout, "Metal2")).size() == 1


def test_foreign_metal_blocks_the_strap_and_names_its_instance():
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    layout, top, owners = two_blocks(*boxes)
    wall = block(layout, "wall", (2500, -1000, 3000, 2000))
    owners["W1"] = top.insert(db.CellInstArray(wall.cell_index(), db.Trans()))
    with pytest.raises(tiler.TilerError, match="net N: the strap is blocked by instance W1"):
        tiler.strap(layout, top, Net("N", ["A.P", "B.P"]), boxes, owners)


def test_strap_on_another_layer_is_refused():
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    layout, top, owners = two_blocks(*boxes)
    with pytest.raises(tiler.TilerError, match="Metal2 only"):
        tiler.strap(layout, top, Net("N", ["A.P", "B.P"], "Metal3"), boxes, owners)
