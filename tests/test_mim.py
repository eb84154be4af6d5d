"""MIM array: refused sizes, the built halves and dummies, and C_A by hand at tt, 27 C."""

import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from conftest import BUILD, ROOT, assert_refused
from rfcells.cells import mim_array
from rfcells.cells.mim_array import MimArray, half
from rfcells.kit import sg13g2
from spice import NUMBER, kit_models, model_header, read_figure, run_ngspice

CELL = "mim"
BENCH = ROOT / "benches" / "mim.sp"
GDS = BUILD / "gds" / f"{CELL}.gds"
BUILT = BUILD / "netlist" / f"{CELL}.spice"
COLUMNS = ROWS = 4
UNITS = COLUMNS * ROWS // 2
WIDTH = LENGTH = 10.0  # um
TOLERANCE = 1e-3


# refused sizes

def parameters(**changed):
    given = {"w": 10_000, "l": 10_000, "columns": 4, "rows": 4}
    given.update(changed)
    return given


@pytest.mark.parametrize("changed, parameter", [
    ({"w": 2390}, "w"),
    ({"l": 2390}, "l"),
    ({"w": 10_005}, "w"),
    ({"l": 10_005}, "l"),
    ({"w": 75_010, "l": 75_000}, "w"),
    ({"w": 75_000, "l": 75_010}, "l"),
    ({"columns": 3}, "columns"),
    ({"columns": 1}, "columns"),
    ({"rows": 5}, "rows"),
    ({"rows": 1}, "rows"),
])
def test_refused_array_names_its_parameter(changed, parameter):
    assert_refused(mim_array, parameters(**changed), parameter)


@pytest.mark.parametrize("changed", [{"w": 2400, "l": 2400}, {"w": 75_000, "l": 75_000}, {"columns": 2, "rows": 2}])
def test_sizes_at_the_limits_pass_the_checks(changed):
    given = parameters(**changed)
    MimArray(kit=sg13g2, width=given["w"], length=given["l"], columns=given["columns"], rows=given["rows"])


def test_least_side_holds_two_vmim_cuts_for_a_top_plate_of_tm1_a():
    rules = sg13g2.RULES
    array = MimArray(kit=sg13g2, width=10_000, length=10_000, columns=2, rows=2)
    assert array.least_side() == 2 * rules["Mim.d"] + 2 * rules["TV1.a"] + sg13g2.VMIM_SPACE == 2400
    assert 2 * (rules["TV1.a"] + sg13g2.VMIM_SPACE) >= rules["TM1.a"] > rules["TV1.a"] + sg13g2.VMIM_SPACE


# the checkerboard

@pytest.mark.parametrize("columns, rows", [(2, 2), (4, 4), (6, 2), (2, 8)])
def test_checkerboard_halves_share_one_centroid_and_mirror(columns, rows):
    places = {(column, row): half(column, row) for column in range(columns) for row in range(rows)}
    sides = {side: [place for place, name in places.items() if name == side] for side in "AB"}
    assert len(sides["A"]) == len(sides["B"]) == columns * rows // 2
    for axis in (0, 1):
        assert sum(place[axis] for place in sides["A"]) == sum(place[axis] for place in sides["B"])
    assert all(places[(columns - 1 - column, row)] != name for (column, row), name in places.items())


# the built layout

def layer(layout, name):
    return layout.layer(*sg13g2.LAYERS[name])


def read_layout(gds):
    if not gds.is_file():
        pytest.fail(f"{gds} is missing, so run make build first")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def plate_nets(gds):
    """Top and bottom plate nets of each drawn MIM, named by the labels that reach them."""
    layout, top = read_layout(gds)
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layer(layout, name), name)
              for name in ("Metal5", "TopVia1", "TopMetal1", "Vmim", "MIM")}
    labels = {name: l2n.make_text_layer(layer(layout, f"{name}.text"), f"{name}.text") for name in ("Metal5", "TopMetal1")}
    for region in layers.values():
        l2n.connect(region)
    for lower, cut, upper in (("Metal5", "TopVia1", "TopMetal1"), ("MIM", "Vmim", "TopMetal1")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for name, text in labels.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    def net_name(layer_name, point):
        net = l2n.probe_net(layers[layer_name], point)
        return net.name if net is not None else None

    units = []
    for shape in top.shapes(layer(layout, "MIM")).each():
        box = shape.box
        centre = db.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        units.append({"box": box, "top": net_name("MIM", centre), "bottom": net_name("Metal5", centre)})
    return units


@pytest.fixture(scope="module")
def units():
    return plate_nets(GDS)


def grid(units):
    columns = sorted({unit["box"].left for unit in units})
    rows = sorted({unit["box"].bottom for unit in units})
    return {(columns.index(unit["box"].left), rows.index(unit["box"].bottom)): unit for unit in units}, columns, rows


def test_every_place_of_the_grid_holds_one_unit_of_the_same_size(units):
    places, columns, rows = grid(units)
    assert (len(columns), len(rows)) == (COLUMNS + 2, ROWS + 2)
    assert len(places) == len(units) == (COLUMNS + 2) * (ROWS + 2)
    assert {(unit["box"].width(), unit["box"].height()) for unit in units} == {(WIDTH * 1000, LENGTH * 1000)}


def test_every_bottom_plate_is_c(units):
    assert {unit["bottom"] for unit in units} == {"C"}


def test_dummies_form_a_closed_ring(units):
    places, columns, rows = grid(units)
    last_column, last_row = len(columns) - 1, len(rows) - 1
    for (column, row), unit in places.items():
        border = column in (0, last_column) or row in (0, last_row)
        assert (unit["top"] == "C") == border, f"unit at column {column}, row {row} has its top plate on {unit['top']}"


def test_halves_hold_equal_units_with_one_centroid(units):
    sides = {side: [unit["box"].center() for unit in units if unit["top"] == side] for side in "AB"}
    assert len(sides["A"]) == len(sides["B"]) == UNITS
    assert sum(point.x for point in sides["A"]) == sum(point.x for point in sides["B"])
    assert sum(point.y for point in sides["A"]) == sum(point.y for point in sides["B"])


def test_netlist_names_the_drawn_top_plate_first(units):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing, so run make build first")
    drawn = Counter((unit["top"], unit["bottom"]) for unit in units)
    written = Counter(tuple(line.split()[1:3]) for line in BUILT.read_text().splitlines() if line.startswith("X"))
    assert written == drawn == Counter({("A", "C"): UNITS, ("B", "C"): UNITS, ("C", "C"): len(units) - 2 * UNITS})


def test_a_missing_label_leaves_its_half_unnamed(tmp_path):
    layout, top = read_layout(GDS)
    for name in ("TopMetal1.text", "TopMetal1.pin"):
        shapes = top.shapes(layer(layout, name))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "B"]:
            shapes.erase(shape)
    unlabelled = tmp_path / "unlabelled.gds"
    layout.write(str(unlabelled))
    tops = Counter(unit["top"] for unit in plate_nets(unlabelled))
    assert tops["B"] == 0 and tops["A"] == UNITS


# C_A by hand

def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"expected one {what} in the kit, found {len(found)}")
    return float(found[0])


def kit_capacitance(models):
    """cap_cmim's area capacitance at the typical corner (F/um2) and its perimeter capacitance (F/um)."""
    folder = Path(models) / "models"
    corners = (folder / "cornerCAP.lib").read_text()
    section = re.search(r"^\.lib\s+cap_typ\s*$(.*?)^\.endl\s+cap_typ\s*$", corners, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if section is None:
        raise ValueError("no cap_typ section in the kit's cornerCAP.lib")
    area = only(rf"^\.param\s+cap_carea\s*=\s*({NUMBER})\s*$", section.group(1), "cap_carea at cap_typ")
    model = (folder / "capacitors_mod.lib").read_text()
    perimeter = only(rf"^\.model\s+cmim_core\s+C\s*\(.*\bCJSW\s*=\s*({NUMBER})", model, "CJSW of cmim_core")
    return area, perimeter


def hand_capacitance(models, units=UNITS, width=WIDTH, length=LENGTH):
    area, perimeter = kit_capacitance(models)
    return units * (width * length * area + 2 * (width + length) * perimeter)


@pytest.fixture
def models(kit_root):
    return kit_models(kit_root)


def bench_deck(models, netlist):
    title, body = BENCH.read_text().split("\n", 1)
    return title + "\n" + model_header(models, "tt", 27, vdd=1.2) + netlist + body


def bench(models, folder, netlist):
    output = run_ngspice(bench_deck(models, netlist), folder, models)
    return {name: read_figure(output, name) for name in ("c_a_pf", "c_b_pf", "ratio_err_pct")}


def array_netlist(a_units=UNITS, b_units=UNITS, width=WIDTH, swapped=False):
    plates = "C A" if swapped else "A C"
    lines = [f".subckt {CELL} A B C"]
    lines += [f"Xa{n} {plates} cap_cmim w={width:g}u l={LENGTH:g}u" for n in range(a_units)]
    lines += [f"Xb{n} B C cap_cmim w={WIDTH:g}u l={LENGTH:g}u" for n in range(b_units)]
    lines += [f"Xd{n} C C cap_cmim w={WIDTH:g}u l={LENGTH:g}u" for n in range(20)]
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def test_kit_capacitance_reads_the_typical_values(models):
    assert kit_capacitance(models) == (1.5e-15, 40e-18)


@pytest.mark.parametrize("text", ["", ".LIB cap_typ\n.ENDL cap_typ\n",
                                  ".LIB cap_typ\n.param cap_carea = 1.5E-15\n.param cap_carea = 1.6E-15\n.ENDL cap_typ\n",
                                  ".LIB cap_typ\n.param cap_carea = high\n.ENDL cap_typ\n"])
def test_garbled_kit_capacitance_fails(models, tmp_path, text):
    folder = tmp_path / "models"
    folder.mkdir()
    (folder / "cornerCAP.lib").write_text(text)
    (folder / "capacitors_mod.lib").write_text((Path(models) / "models" / "capacitors_mod.lib").read_text())
    with pytest.raises(ValueError):
        kit_capacitance(tmp_path)


def test_missing_kit_capacitance_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_capacitance(tmp_path / "nokit")


def test_half_matches_the_hand_capacitance(models, tmp_path):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing, so run make build first")
    hand_pf = hand_capacitance(models) * 1e12
    figures = bench(models, tmp_path, BUILT.read_text())
    assert hand_pf == pytest.approx(8 * (150 + 1.6) * 1e-3, rel=1e-9)
    assert figures["c_a_pf"] == pytest.approx(hand_pf, rel=TOLERANCE)
    assert figures["c_b_pf"] == pytest.approx(hand_pf, rel=TOLERANCE)
    assert figures["ratio_err_pct"] < 100 * TOLERANCE


@pytest.mark.parametrize("changed, expected", [
    ({"width": 2 * WIDTH}, {"width": 2 * WIDTH}),
    ({"a_units": UNITS - 1, "b_units": UNITS + 1}, {"units": UNITS - 1}),
    ({"a_units": UNITS + 1, "b_units": UNITS - 1}, {"units": UNITS + 1}),
])
def test_wrong_array_shows_in_the_bench(models, tmp_path, changed, expected):
    figures = bench(models, tmp_path, array_netlist(**changed))
    assert figures["c_a_pf"] == pytest.approx(hand_capacitance(models, **expected) * 1e12, rel=TOLERANCE)
    assert figures["c_a_pf"] != pytest.approx(hand_capacitance(models) * 1e12, rel=10 * TOLERANCE)


def test_perimeter_term_is_larger_than_the_tolerance(models):
    area, perimeter = kit_capacitance(models)
    share = 2 * (WIDTH + LENGTH) * perimeter / (WIDTH * LENGTH * area + 2 * (WIDTH + LENGTH) * perimeter)
    assert share > 10 * TOLERANCE


@pytest.mark.xfail(strict=True, reason="cap_cmim is a 55 mohm resistor in series with the capacitor, so no two-terminal "
                                       "bench on the schematic tells its plates apart. LVS, which takes the top plate "
                                       "first, and test_netlist_names_the_drawn_top_plate_first hold the plate order.")
def test_swapped_plates_show_in_the_bench(models, tmp_path):
    figures = bench(models, tmp_path, array_netlist(swapped=True))
    assert figures["c_a_pf"] != pytest.approx(hand_capacitance(models) * 1e12, rel=TOLERANCE)


def test_garbled_bench_output_fails(models, tmp_path):
    deck = bench_deck(models, array_netlist()).replace("print ratio_err_pct", "echo ratio_err_pct = high")
    output = run_ngspice(deck, tmp_path, models)
    with pytest.raises(ValueError):
        read_figure(output, "ratio_err_pct")
