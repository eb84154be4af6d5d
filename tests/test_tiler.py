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


def two_blocks(first_box, second_box, layers=("Metal2", "Metal2")):
    drawing = Drawing(db.Layout(), sg13g2)
    top = drawing.layout.create_cell("top")
    router = tiler.Router(drawing, top)
    for name, metal, layer in zip("AB", (first_box, second_box), layers):
        cell = drawing.layout.create_cell(name)
        drawing.box(cell, layer, db.Box(*metal))
        router.add_instance(name, top.insert(db.CellInstArray(cell.cell_index(), db.Trans())))
    return drawing, top, router


def pins(boxes, nets=("N", "N"), layers=("Metal2", "Metal2")):
    return {f"{name}.P": Pin(net, layer, box) for name, box, net, layer in zip("AB", boxes, nets, layers)}


def wall(drawing, top, router, name, box, layer="Metal2"):
    cell = drawing.layout.create_cell(name)
    drawing.box(cell, layer, db.Box(*box))
    router.add_instance(name, top.insert(db.CellInstArray(cell.cell_index(), db.Trans())))


def shapes(drawing, top, layer):
    return sorted((shape.box for shape in top.shapes(drawing.layer(layer)).each()), key=lambda box: box.p1)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pins_in_one_row_take_one_trunk_in_either_order(order):
    boxes = {"A": (0, 0, 1000, 800), "B": (5000, 200, 6000, 1000)}
    drawing, top, router = two_blocks(boxes["A"], boxes["B"])
    ordered = {f"{name}.P": Pin("N", "Metal2", boxes[name]) for name in order}
    router.route(Net("N", list(ordered), "Metal2", 500), ordered)
    assert shapes(drawing, top, "Metal2") == [db.Box(250, 250, 5750, 750)]
    assert shapes(drawing, top, "Metal3") == []


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pins_in_two_rows_take_branches_and_vias_in_either_order(order):
    boxes = {"A": (0, 0, 1000, 800), "B": (5000, 3000, 6000, 3800)}
    drawing, top, router = two_blocks(boxes["A"], boxes["B"])
    ordered = {f"{name}.P": Pin("N", "Metal2", boxes[name]) for name in order}
    router.route(Net("N", list(ordered)), ordered)
    trunk = [box for box in shapes(drawing, top, "Metal2")]
    branches = shapes(drawing, top, "Metal3")
    cuts = shapes(drawing, top, "Via2")
    assert len(trunk) == 1 and len(branches) == 2
    # two cuts on each 0.8 um pin and one where each branch meets the trunk
    assert len(cuts) == 6
    for branch in branches:
        assert not (branch & trunk[0]).empty()
    assert trunk[0].bottom >= 800 + sg13g2.METALS["Metal2"].spacing(500, trunk[0].width())
    assert trunk[0].top <= 3000 - sg13g2.METALS["Metal2"].spacing(500, trunk[0].width())


def test_route_is_the_same_for_both_pin_orders():
    boxes = {"A": (0, 0, 1000, 800), "B": (5000, 3000, 6000, 3800)}
    drawn = []
    for order in (("A", "B"), ("B", "A")):
        drawing, top, router = two_blocks(boxes["A"], boxes["B"])
        ordered = {f"{name}.P": Pin("N", "Metal2", boxes[name]) for name in order}
        router.route(Net("N", list(ordered)), ordered)
        drawn.append({layer: shapes(drawing, top, layer) for layer in ("Metal2", "Metal3", "Via2")})
    assert drawn[0] == drawn[1]


def test_metal1_pin_gets_a_via_stack_and_a_pad_of_the_least_area():
    boxes = [(0, 0, 3000, 290), (6000, 0, 9000, 800)]
    drawing, top, router = two_blocks(*boxes, layers=("Metal1", "Metal2"))
    router.route(Net("N", ["A.P", "B.P"]), pins(boxes, layers=("Metal1", "Metal2")))
    assert len(shapes(drawing, top, "Via1")) == 1
    pads = [box for box in shapes(drawing, top, "Metal2") if box.width() < 1000]
    assert len(pads) == 1 and pads[0].area() >= sg13g2.RULES["Mn.d"]
    (cut,) = shapes(drawing, top, "Via1")
    assert cut.bottom - 0 >= sg13g2.RULES["V1.c1"] and 290 - cut.top >= sg13g2.RULES["V1.c1"]


def test_pin_too_small_for_a_cut_stops_the_route():
    boxes = [(0, 0, 3000, 280), (6000, 3000, 9000, 3800)]
    drawing, top, router = two_blocks(*boxes, layers=("Metal1", "Metal2"))
    with pytest.raises(tiler.RoutingError, match="net N can't be routed: pin A.P: no Via1 cut fits"):
        router.route(Net("N", ["A.P", "B.P"]), pins(boxes, layers=("Metal1", "Metal2")))


@pytest.mark.parametrize("first", ["W1", "W2"])
def test_net_walled_in_stops_and_names_the_nearest_blocker(first):
    boxes = [(0, 0, 1000, 800), (5000, 0, 6000, 800)]
    drawing, top, router = two_blocks(*boxes)
    walls = {"W1": (-30000, -30000, 40000, 40000), "W2": (2500, -1000, 3000, 2000)}
    for name in (first, "W2" if first == "W1" else "W1"):
        wall(drawing, top, router, name, walls[name], layer="Metal3" if name == "W1" else "Metal2")
    with pytest.raises(tiler.RoutingError, match="net N can't be routed: its trunk is blocked by instance W2"):
        router.route(Net("N", ["A.P", "B.P"]), pins(boxes))


def test_branch_blocked_everywhere_names_its_pin_and_the_blocker():
    boxes = [(0, 0, 1000, 800), (5000, 30000, 6000, 30800)]
    drawing, top, router = two_blocks(*boxes)
    wall(drawing, top, router, "W1", (-40000, 1000, 40000, 29000), layer="Metal3")
    wall(drawing, top, router, "W2", (-40000, -40000, 40000, -200), layer="Metal3")
    wall(drawing, top, router, "W3", (-40000, 31000, 40000, 40000), layer="Metal3")
    with pytest.raises(tiler.RoutingError, match="can't be routed: its branch from pin A.P is blocked by instance W1"):
        router.route(Net("N", ["A.P", "B.P"]), pins(boxes))


def test_second_net_keeps_its_space_from_the_first():
    boxes = [(0, 0, 1000, 800), (5000, 3000, 6000, 3800)]
    drawing, top, router = two_blocks(*boxes)
    router.route(Net("N", ["A.P", "B.P"]), pins(boxes))
    more = {"A.Q": Pin("M", "Metal2", (0, 6000, 1000, 6800)), "B.Q": Pin("M", "Metal2", (5000, 9000, 6000, 9800))}
    router.route(Net("M", list(more)), more)
    metal = db.Region(shapes(drawing, top, "Metal3"))
    assert metal.space_check(sg13g2.METALS["Metal3"].space).is_empty()


def test_rf_path_follows_its_waypoints():
    boxes = [(0, 0, 2000, 2000), (20000, 20000, 22000, 22000)]
    drawing, top, router = two_blocks(*boxes, layers=("TopMetal2", "TopMetal2"))
    net = Net("RF", ["A.P", "B.P"], "TopMetal2", 2000, [(1000, 21000)])
    router.path(net, pins(boxes, nets=("RF", "RF"), layers=("TopMetal2", "TopMetal2")))
    assert shapes(drawing, top, "TopMetal2") == [db.Box(0, 0, 2000, 22000), db.Box(0, 20000, 22000, 22000)]


def test_rf_path_off_the_axes_is_refused():
    boxes = [(0, 0, 2000, 2000), (20000, 20000, 22000, 22000)]
    drawing, top, router = two_blocks(*boxes, layers=("TopMetal2", "TopMetal2"))
    net = Net("RF", ["A.P", "B.P"], "TopMetal2", 2000, [(1000, 10000), (21000, 12000)])
    with pytest.raises(tiler.RoutingError, match="turns off the axes"):
        router.path(net, pins(boxes, nets=("RF", "RF"), layers=("TopMetal2", "TopMetal2")))


def test_rf_path_stacks_down_to_a_lower_pin():
    boxes = [(0, 0, 3000, 3000), (20000, 0, 23000, 3000)]
    drawing, top, router = two_blocks(*boxes, layers=("Metal5", "TopMetal2"))
    net = Net("RF", ["A.P", "B.P"], "TopMetal2", 2000)
    router.path(net, pins(boxes, nets=("RF", "RF"), layers=("Metal5", "TopMetal2")))
    assert shapes(drawing, top, "TopVia1") and shapes(drawing, top, "TopVia2")
    assert shapes(drawing, top, "TopMetal1")[0].width() >= sg13g2.RULES["TM1.a"]


def narrow_strap_and_pad(strap_width):
    """A narrow Metal3 strap and a TopMetal1 pad, the strap's instance holding nothing else."""
    boxes = [(0, 0, strap_width, 20000), (30000, 8000, 33000, 12000)]
    drawing, top, router = two_blocks(*boxes, layers=("Metal3", "TopMetal1"))
    net = Net("G", ["A.P", "B.P"], "TopMetal1", 4000, [(15000, 10000)])
    return drawing, top, router, net, pins(boxes, nets=("G", "G"), layers=("Metal3", "TopMetal1"))


def test_rf_path_spreads_the_large_cuts_of_a_narrow_pin_over_its_end_square():
    drawing, top, router, net, joined = narrow_strap_and_pad(290)
    router.path(net, joined)
    via3 = shapes(drawing, top, "Via3")
    topvia1 = shapes(drawing, top, "TopVia1")
    assert via3 and all(0 <= box.left and box.right <= 290 for box in via3)
    assert topvia1 and max(box.right for box in topvia1) > 290
    assert all(box.width() == sg13g2.RULES["TV1.a"] for box in topvia1)


def test_rf_path_to_a_pin_too_narrow_for_its_first_cut_is_refused():
    drawing, top, router, net, joined = narrow_strap_and_pad(180)
    with pytest.raises(tiler.RoutingError, match="no Via3 cut fits"):
        router.path(net, joined)


def test_rf_path_keeps_the_lower_pads_inside_a_narrow_pin():
    drawing, top, router, net, joined = narrow_strap_and_pad(290)
    router.path(net, joined)
    assert all(box.width() < 1000 for box in shapes(drawing, top, "Metal4"))
    assert max(box.width() for box in shapes(drawing, top, "Metal5")) == 4000


def tied_plate(drawing, top, router, tie):
    """A Metal5 pin whose instance joins it to TopMetal1 through a TopVia1, or leaves the TopMetal1 apart."""
    cell = drawing.layout.create_cell("C")
    drawing.box(cell, "Metal5", db.Box(0, 0, 1330, 20000))
    drawing.box(cell, "TopMetal1", db.Box(-1650, 6000, 5000, 12000))
    if tie:
        drawing.box(cell, "TopVia1", db.Box(450, 8000, 870, 8420))
    router.add_instance("C", top.insert(db.CellInstArray(cell.cell_index(), db.Trans())))


@pytest.mark.parametrize("tie", [True, False])
def test_rf_path_lands_on_instance_metal_tied_to_its_pin_without_a_stack(tie):
    drawing = Drawing(db.Layout(), sg13g2)
    top = drawing.layout.create_cell("top")
    router = tiler.Router(drawing, top)
    tied_plate(drawing, top, router, tie)
    wall(drawing, top, router, "B", (30000, 8000, 33000, 12000), layer="TopMetal1")
    joined = {"C.C": Pin("S", "Metal5", (0, 0, 1330, 20000)), "B.P": Pin("S", "TopMetal1", (30000, 8000, 33000, 12000))}
    net = Net("S", list(joined), "TopMetal1", 1640, [(15000, 9000)])
    if tie:
        router.path(net, joined)
        assert not shapes(drawing, top, "TopVia1")
    else:
        with pytest.raises(tiler.RoutingError, match="blocked by instance C"):
            router.path(net, joined)


def test_rf_path_across_foreign_metal_names_the_instance():
    boxes = [(0, 0, 2000, 2000), (20000, 0, 22000, 2000)]
    drawing, top, router = two_blocks(*boxes, layers=("TopMetal2", "TopMetal2"))
    wall(drawing, top, router, "W1", (10000, -5000, 12000, 5000), layer="TopMetal2")
    net = Net("RF", ["A.P", "B.P"], "TopMetal2", 2000)
    with pytest.raises(tiler.RoutingError, match="blocked by instance W1"):
        router.path(net, pins(boxes, nets=("RF", "RF"), layers=("TopMetal2", "TopMetal2")))


@pytest.mark.parametrize("width, allowed", [(199, False), (200, True)])
def test_route_narrower_than_the_metal2_rule_is_refused(width, allowed):
    net = Net("N", ["A.P", "B.P"], "Metal2", width)
    joined = pins([(0, 0, 1000, 800), (5000, 0, 6000, 800)])
    if allowed:
        tiler.check_net(sg13g2, net, joined)
    else:
        with pytest.raises(tiler.TilerError, match="199 nm route, under the 200 nm least width of Metal2"):
            tiler.check_net(sg13g2, net, joined)


@pytest.mark.parametrize("width, allowed", [(302, False), (305, True)])
def test_route_stays_on_the_grid(width, allowed):
    net = Net("N", ["A.P", "B.P"], "Metal2", width)
    joined = pins([(0, 0, 1000, 800), (5000, 0, 6000, 800)])
    if allowed:
        tiler.check_net(sg13g2, net, joined)
    else:
        with pytest.raises(tiler.TilerError, match="302 nm route, off the 5 nm grid"):
            tiler.check_net(sg13g2, net, joined)


def test_route_on_an_unrouted_layer_is_refused():
    with pytest.raises(tiler.TilerError, match="asks for Metal3, and the tiler routes on Metal2, Metal4"):
        tiler.check_net(sg13g2, Net("N", ["A.P", "B.P"], "Metal3"), pins([(0, 0, 1, 1), (2, 2, 3, 3)]))


@pytest.mark.parametrize("width, allowed", [(1995, False), (2000, True)])
def test_rf_route_narrower_than_topmetal2_is_refused(width, allowed):
    net = Net("RF", ["A.P", "B.P"], "TopMetal2", width)
    joined = pins([(0, 0, 1, 1), (2, 2, 3, 3)], nets=("RF", "RF"))
    if allowed:
        tiler.check_net(sg13g2, net, joined)
    else:
        with pytest.raises(tiler.TilerError, match="under the 2000 nm least width of TopMetal2"):
            tiler.check_net(sg13g2, net, joined)


@pytest.mark.parametrize("nets, stranger", [(("N", "M"), "B.P"), (("M", "N"), "A.P")])
def test_route_between_two_nets_is_refused(nets, stranger):
    with pytest.raises(tiler.TilerError, match=f"net N joins pin {stranger}, which carries net M"):
        tiler.check_net(sg13g2, Net("N", ["A.P", "B.P"]), pins([(0, 0, 1, 1), (2, 2, 3, 3)], nets=nets))


def built_case(name, folder):
    """The layout and top cell of a case description, built into folder."""
    result = build_cell(CASES / "descriptions" / f"{name}.toml", folder)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def test_two_devices_joined_by_one_strap_build(kit_root, tmp_path):
    layout, top = built_case("pair_strap", tmp_path)
    straps = [shape.box for shape in top.shapes(layout.layer(*sg13g2.LAYERS["Metal2"])).each()]
    assert len(straps) == 1 and straps[0].height() == 300
    record = json.loads((tmp_path / "records" / "pair_strap.json").read_text())
    assert len(record["devices"]) == 6


def test_metal1_pins_of_two_devices_join_through_via_stacks(kit_root, tmp_path):
    layout, top = built_case("pair_metal1_pins", tmp_path)
    for layer in ("Via1", "Via2", "Metal3"):
        assert top.shapes(layout.layer(*sg13g2.LAYERS[layer])).size() >= 2, layer


def test_two_spirals_join_by_an_rf_path_along_its_waypoints(kit_root, tmp_path):
    layout, top = built_case("spiral_pair_joined", tmp_path)
    legs = {(shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
            for shape in top.shapes(layout.layer(*sg13g2.LAYERS["TopMetal1"])).each()}
    # down from L1's m port, along y = -10 um, up to L2's p port, each leg 1.64 um wide
    assert legs == {(109680, -10820, 111320, 1640), (109680, -10820, 801540, -9180), (799900, -10820, 801540, 1640)}


@pytest.mark.parametrize("case, message", [
    ("pair_overlap", "instances M1 and M2 overlap"),
    ("pair_two_nets", "net D joins pin M2.S, which carries net S"),
    ("pair_missing_pin", "net D names no pin M2.X"),
    ("pair_narrow_strap", "net D asks for a 199 nm route, under the 200 nm least width of Metal2"),
])
def test_refused_layout_stops_the_build_and_names_the_file(kit_root, tmp_path, case, message):
    path = CASES / "descriptions" / f"{case}.toml"
    result = build_cell(path, tmp_path)
    assert result.returncode != 0
    assert f"error: {path}: {message}" in result.stderr
    assert not (tmp_path / "gds").exists()
