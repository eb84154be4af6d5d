import klayout.db as db
import pytest

from conftest import BUILD, assert_refused, built_layout, built_record
from rfcells.cells import rf_mosfet
from rfcells.kit import sg13g2
from rfcells.parameters import SizeError

RF_CELLS = {"rfnmos3": (3, 1), "rfnmos6": (6, 1), "rfnmos24": (24, 1), "rfnmos24_rows6": (24, 6),
            "rfnmos24_rows8": (24, 8), "rfnmos200": (200, 4)}


def region(layout, name):
    index = layout.find_layer(*sg13g2.LAYERS[name])
    assert index is not None, f"no {name} in the layout"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# refused sizes

@pytest.mark.parametrize("changed, parameter", [
    ({"fingers": 2}, "fingers"),
    ({"fingers": 12, "rows": 6}, "fingers"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 7, "rows": 2}, "fingers"),
    ({"rows": 0}, "rows"),
    ({"w": 810}, "w"),
    ({"l": 120}, "l"),
], ids=["two fingers", "two a row", "no fingers", "rows unequal", "no rows", "narrow", "short"])
def test_refused_size_names_its_parameter(changed, parameter):
    given = {"w": 5000, "l": 130, "fingers": 8, "rows": 1}
    given.update(changed)
    assert_refused(rf_mosfet, given, parameter)


def test_row_under_three_fingers_says_why():
    with pytest.raises(SizeError) as error:
        rf_mosfet.build(db.Layout(), sg13g2, "refused", {"w": 5000, "l": 130, "fingers": 16, "rows": 8})
    assert str(error.value) == ("parameter fingers is 16 in 8 rows, 2 a row, and a row holds at least 3, because the "
                                "kit's RF card lengthens the charge of a device of fewer gates")


@pytest.mark.parametrize("fingers, rows", [(3, 1), (24, 8), (9, 3)])
def test_three_fingers_a_row_are_accepted(fingers, rows):
    device = rf_mosfet.RFDevice(sg13g2, {"w": 5000, "l": 130, "fingers": fingers, "rows": rows})
    assert [row.params["ng"] for row in device.devices] == [fingers // rows] * rows
    assert [row.params["w"] for row in device.devices] == [5000 * fingers // rows] * rows


# records and netlists

@pytest.mark.parametrize("cell", sorted(RF_CELLS))
def test_every_device_in_the_ring_is_rf(cell):
    fingers, rows = RF_CELLS[cell]
    record = built_record(cell)
    dummies = [device for device in record.devices if device.dummy]
    real = [device for device in record.devices if not device.dummy]
    assert len(dummies) == 2 * rows
    assert [device.params["ng"] for device in real] == [fingers // rows] * rows
    assert all(device.params.get("rfmode") == 1 for device in record.devices)


def test_cascode_device_is_written_as_four_instances_of_fifty():
    path = BUILD / "netlist" / "rfnmos200.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    real = [line.split() for line in path.read_text().splitlines() if line.startswith("XM1_M")]
    assert [line[0] for line in real] == ["XM1_M0", "XM1_M1", "XM1_M2", "XM1_M3"]
    assert all({"w=250u", "ng=50", "rfmode=1"} <= set(line) for line in real)


@pytest.mark.parametrize("cell", sorted(RF_CELLS))
def test_netlist_writes_rfmode_on_every_line(cell):
    path = BUILD / "netlist" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    lines = [line for line in path.read_text().splitlines() if line.startswith("X")]
    assert lines and all("rfmode=1" in line.split() for line in lines)


# drawn geometry

@pytest.mark.parametrize("cell", sorted(RF_CELLS))
def test_each_real_finger_is_contacted_at_both_ends(cell):
    layout = built_layout(cell)
    poly = region(layout, "GatPoly")
    activ = region(layout, "Activ")
    contacts_on_poly = region(layout, "Cont") & poly
    record = built_record(cell)
    real = sum(device.params["ng"] for device in record.devices if not device.dummy)
    tied = 0
    for gate in (poly & activ).each():
        box = gate.bbox()
        column = db.Box(box.left, box.bottom - 600, box.right, box.top + 600)
        above = contacts_on_poly.interacting(db.Region(db.Box(box.left - 1000, box.top, box.right + 1000, column.top)))
        below = contacts_on_poly.interacting(db.Region(db.Box(box.left - 1000, column.bottom, box.right + 1000,
                                                              box.bottom)))
        if above.is_empty() or below.is_empty():
            continue
        reach = db.Box(box.left, below.bbox().bottom, box.right, above.bbox().top)
        if (db.Region(reach) - poly).is_empty():
            tied += 1
    assert tied == real


@pytest.mark.parametrize("cell", sorted(RF_CELLS))
def test_label_lies_on_the_ptap_ring(cell):
    layout = built_layout(cell)
    index = layout.find_layer(*sg13g2.LAYERS[sg13g2.RF_LABEL_LAYER])
    assert index is not None, f"no {sg13g2.RF_LABEL_LAYER} in the layout"

    # the PCell writes its own device name on the same layer
    points = [item.trans() * db.Point(item.shape().text.x, item.shape().text.y)
              for item in layout.top_cell().begin_shapes_rec(index).each()
              if item.shape().is_text() and item.shape().text.string.lower() == sg13g2.RF_LABEL]
    assert len(points) == 1
    ptap = (region(layout, "Activ") & region(layout, "pSD")) - region(layout, "GatPoly")
    assert ptap.interacting(db.Region(db.Box(points[0], points[0]).enlarged(1, 1))).count() == 1


def test_rows_keep_the_largest_device_near_square():
    width, height = built_record("rfnmos200").ring
    assert 0.8 < width / height < 1.25


@pytest.mark.parametrize("cell", sorted(RF_CELLS))
def test_drain_and_source_pins_reach_every_row(cell):
    rows = RF_CELLS[cell][1]
    record = built_record(cell)
    height = record.ring[1]
    for name in ("D", "S"):
        pin = next(pin for pin in record.pins if pin.name == name)
        box = db.Box(*pin.box)
        if rows == 1:
            assert pin.layer == "Metal2"
        else:
            assert pin.layer == "Metal3" and box.height() > 0.8 * height
