"""Unit orders, refused sizes and the offset bench of the matched pairs."""

import pytest

from conftest import BUILD, ROOT, assert_refused
from rfcells.cells import common_centroid_pair, interdigitated_pair
from spice import kit_models, model_header, read_figure, run_ngspice

SIZE = {"type": "nmos", "w": 4000, "l": 1000, "fingers": 8}
NARROW = "w=7.2u"


def centroid(rows, side):
    places = [(column, row) for row, order in enumerate(rows) for column, unit in enumerate(order) if unit == side]
    return (sum(column for column, _ in places) / len(places), sum(row for _, row in places) / len(places))


# unit orders

@pytest.mark.parametrize("count", [2, 4, 6, 8])
@pytest.mark.parametrize("rows", [1, 2])
def test_common_centroid_orders_share_their_centroid(count, rows):
    orders = common_centroid_pair.orders(count, rows)
    assert len(orders) == rows
    assert sum(order.count("A") for order in orders) == count
    assert sum(order.count("B") for order in orders) == count
    assert centroid(orders, "A") == centroid(orders, "B")


def test_one_row_order_is_a_half_and_its_mirror_image():
    assert common_centroid_pair.orders(2, 1) == ["ABBA"]
    assert common_centroid_pair.orders(4, 1) == ["ABABBABA"]
    assert common_centroid_pair.orders(4, 2) == ["AABB", "BBAA"]


def test_interdigitated_order_alternates_and_is_off_centre():
    order = interdigitated_pair.order(4)
    assert order == "ABABABAB"
    offset = centroid([order], "B")[0] - centroid([order], "A")[0]
    assert offset == 1


# refused sizes

@pytest.mark.parametrize("module, changed, parameter", [
    (common_centroid_pair, {"fingers": 6, "rows": 1}, "fingers"),
    (common_centroid_pair, {"fingers": 10, "rows": 2}, "fingers"),
    (common_centroid_pair, {"rows": 3}, "rows"),
    (interdigitated_pair, {"fingers": 3}, "fingers"),
    (interdigitated_pair, {"type": "nfet"}, "type"),
])
def test_refused_pair_names_its_parameter(module, changed, parameter):
    params = dict(SIZE, rows=1) if module is common_centroid_pair else dict(SIZE)
    params.update(changed)
    assert_refused(module, params, parameter)


# offset bench against the devices alone

@pytest.fixture
def models(kit_root):
    return kit_models(kit_root)


def narrowed(netlist):
    """The built pair with every unit of device B narrowed, so that the two gates part by a known amount."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("X") and " DB GB " in line:
            assert "w=8u" in line, line
            line = line.replace("w=8u", NARROW)
        lines.append(line)
    return "\n".join(lines) + "\n"


def diode_voltage(models, folder, width, units):
    deck = ["* one side of the pair alone", model_header(models, "tt", 27, vdd=1.2), "I1 0 G 50u"]
    deck += [f"X{n} G G 0 0 sg13_lv_nmos {width} l=1u ng=2" for n in range(units)]
    deck += [".control", "set num_threads=1", "op", "let gate = v(g)", "print gate", ".endc", ".end"]
    return read_figure(run_ngspice("\n".join(deck) + "\n", folder, models), "gate")


@pytest.mark.parametrize("cell", ["pair_cc", "pair_cc_rows", "pair_id"])
def test_offset_bench_reads_the_gate_difference(models, tmp_path, cell):
    built = BUILD / "netlist" / f"{cell}.spice"
    if not built.is_file():
        pytest.fail(f"{built} is missing, so run make build first")
    units = SIZE["fingers"] // 2
    gate_a = diode_voltage(models, tmp_path, "w=8u", units)
    gate_b = diode_voltage(models, tmp_path, NARROW, units)

    title, body = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n", 1)
    deck = title + "\n" + model_header(models, "tt", 27, vdd=1.2) + narrowed(built.read_text()) + body
    offset = read_figure(run_ngspice(deck, tmp_path, models), "offset_mv")

    # B is narrower, so its gate sits higher and the offset is negative
    assert offset < -1
    assert offset == pytest.approx(1000 * (gate_a - gate_b), abs=0.01)


def test_offset_bench_fails_on_a_missing_cell(models, tmp_path):
    title, body = (ROOT / "benches" / "pair_cc.sp").read_text().split("\n", 1)
    with pytest.raises(RuntimeError):
        run_ngspice(title + "\n" + model_header(models, "tt", 27, vdd=1.2) + body, tmp_path, models)
