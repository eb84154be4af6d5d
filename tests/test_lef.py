import re

import klayout.db as db
import pytest

from conftest import BUILD, built_layout
from rfcells import lef
from rfcells.kit import sg13g2


def nanometres(token):
    return round(float(token) * 1000)


def read_lef(text):
    """Size, origin and shapes in nm of the one macro in a LEF text, with shapes by PIN name or OBS and layer."""
    tokens = iter(re.sub(r"#[^\n]*", "", text).split())
    macro = {"shapes": {}}
    owner = layer = None
    for token in tokens:
        if token == "SIZE":
            width, _, height = next(tokens), next(tokens), next(tokens)
            macro["size"] = (nanometres(width), nanometres(height))
        elif token == "ORIGIN":
            macro["origin"] = (nanometres(next(tokens)), nanometres(next(tokens)))
        elif token == "PIN":
            owner = next(tokens)
        elif token == "OBS":
            owner = "OBS"
        elif token == "LAYER" and owner:
            layer = next(tokens)
        elif token in ("RECT", "POLYGON"):
            numbers = []
            while (value := next(tokens)) != ";":
                numbers.append(nanometres(value))
            points = [db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]
            shape = db.Polygon(db.Box(*points)) if token == "RECT" else db.Polygon(points)
            macro["shapes"].setdefault((owner, layer), []).append((token, shape))
    return macro


def tiny_layout(shapes, labels=(), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell("tiny")
    for name, shape in shapes:
        top.shapes(layout.layer(*sg13g2.LAYERS[name])).insert(shape)
    for name, text, point in labels:
        top.shapes(layout.layer(*sg13g2.LAYERS[name])).insert(db.Text(text, db.Trans(point)))
    return layout


TINY_LEF = """# tiny test layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO tiny
  CLASS BLOCK ;
  FOREIGN tiny ;
  ORIGIN 0.000 0.300 ;
  SIZE 2.000 BY 1.300 ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.400 0.400 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.000 2.000 0.400 ;
    LAYER Metal2 ;
      RECT 0.500 -0.300 0.900 1.000 ;
  END
END tiny

END LIBRARY
"""


@pytest.mark.parametrize("order", [1, -1])
def test_two_boxes_and_a_label_give_the_expected_text(order):
    boxes = [("Metal1", db.Box(0, 0, 2000, 400)), ("Metal2", db.Box(500, -300, 900, 1000))][::order]
    layout = tiny_layout(boxes + [("Metal1.pin", db.Box(0, 0, 400, 400))], [("Metal1.pin", "A", db.Point(200, 200))])
    assert lef.write(layout, "tiny", ["A"], sg13g2, source="tiny test layout") == TINY_LEF


@pytest.mark.parametrize("shape", [
    db.Polygon([db.Point(0, 0), db.Point(0, 2000), db.Point(500, 2000), db.Point(500, 500), db.Point(2000, 500),
                db.Point(2000, 0)]),
    db.Polygon.ellipse(db.Box(0, 0, 4000, 4000), 8),
])
def test_a_piece_that_is_no_box_is_a_polygon(shape):
    layout = tiny_layout([("Metal3", shape), ("Metal1.pin", db.Box(0, 0, 400, 400)), ("Metal1", db.Box(0, 0, 400, 400))],
                         [("Metal1.pin", "A", db.Point(200, 200))])
    found = read_lef(lef.write(layout, "tiny", ["A"], sg13g2))["shapes"][("OBS", "Metal3")]
    assert found == [("POLYGON", shape)]


def test_a_ring_is_cut_into_pieces_without_holes():
    ring = db.Region(db.Box(0, 0, 3000, 3000)) - db.Region(db.Box(500, 500, 2500, 2500))
    layout = tiny_layout([("Metal4", polygon) for polygon in ring.each()] + [("Metal4.pin", db.Box(0, 0, 500, 500))],
                         [("Metal4.pin", "A", db.Point(250, 250))])
    pieces = read_lef(lef.write(layout, "tiny", ["A"], sg13g2))["shapes"][("OBS", "Metal4")]
    assert (db.Region([shape for _, shape in pieces]) ^ (ring - db.Region(db.Box(0, 0, 500, 500)))).is_empty()


@pytest.mark.parametrize("well, use", [(db.Box(-500, -500, 3000, 1000), "POWER"), (db.Box(1000, 1000, 3000, 3000), "GROUND")])
def test_the_ring_net_is_a_supply_by_its_well(well, use):
    layout = tiny_layout([("Metal1", db.Box(0, 0, 2000, 400)), ("Metal1.pin", db.Box(0, 0, 400, 400)), ("NWell", well)],
                         [("Metal1.pin", "VDD", db.Point(200, 200))])
    assert f"USE {use} ;" in lef.write(layout, "tiny", ["VDD"], sg13g2, ring_net="VDD")
    assert "USE SIGNAL ;" in lef.write(layout, "tiny", ["VDD"], sg13g2)


def test_a_layout_unit_finer_than_the_lef_unit_fails():
    shapes = [("Metal1", db.Box(0, 0, 800, 400)), ("Metal1.pin", db.Box(0, 0, 400, 400))]
    labels = [("Metal1.pin", "A", db.Point(200, 200))]
    assert "SIZE 0.800 BY 0.400 ;" in lef.write(tiny_layout(shapes, labels, dbu=0.001), "tiny", ["A"], sg13g2)
    with pytest.raises(lef.LefError, match="no whole number of the LEF database unit"):
        lef.write(tiny_layout(shapes, labels, dbu=0.0005), "tiny", ["A"], sg13g2)


@pytest.mark.parametrize("name, ports, labels, message", [
    ("absent", ["A"], [("Metal1.pin", "A", db.Point(200, 200))], "no cell absent in the layout"),
    ("tiny", ["A", "B"], [("Metal1.pin", "A", db.Point(200, 200))], "port B has no label on the pin purpose"),
    ("tiny", ["A"], [("Metal1.pin", "A", db.Point(900, 200))], "label A on Metal1.pin lies on no pin shape"),
    ("tiny", ["A"], [("Metal1.pin", "A", db.Point(200, 200)), ("Metal1.pin", "C", db.Point(100, 100))],
     "pin labels C name no port"),
])
def test_a_port_without_its_label_fails(name, ports, labels, message):
    layout = tiny_layout([("Metal1", db.Box(0, 0, 2000, 400)), ("Metal1.pin", db.Box(0, 0, 400, 400))], labels)
    with pytest.raises(lef.LefError, match=message):
        lef.write(layout, name, ports, sg13g2)


def test_decimal_keeps_the_sign_and_the_places():
    assert [lef.decimal(count, 1000) for count in (-300, 5, 0, 12345)] == ["-0.300", "0.005", "0.000", "12.345"]
    assert lef.decimal(1, 2000) == "0.0005"


def test_built_lef_agrees_with_its_layout():
    cell = "nmos8"
    path = BUILD / "lef" / f"{cell}.lef"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    macro = read_lef(path.read_text())
    layout = built_layout(cell)
    bbox = layout.cell(cell).bbox()
    assert macro["size"] == (bbox.width(), bbox.height())
    assert macro["origin"] == (-bbox.left, -bbox.bottom)

    # pins on their labels
    labels = {}
    for metal in sg13g2.LEF_METALS:
        index = layout.find_layer(*sg13g2.LAYERS[f"{metal}.pin"])
        shapes = list(layout.cell(cell).shapes(index).each()) if index is not None else []
        for text in [shape.text for shape in shapes if shape.is_text()]:
            boxes = [shape.box for shape in shapes if shape.is_box() and shape.box.contains(db.Point(text.x, text.y))]
            labels[text.string] = (metal, boxes[0])
    assert sorted(labels) == ["D", "G", "S", "VSS"]
    for name, (metal, box) in labels.items():
        assert macro["shapes"].pop((name, metal)) == [("RECT", db.Polygon(box))]
    assert {owner for owner, _ in macro["shapes"]} == {"OBS"}

    # obstructions beside the pins
    for metal, box in labels.values():
        obstructions = db.Region([shape for _, shape in macro["shapes"].get(("OBS", metal), [])])
        assert (obstructions & db.Region(box)).is_empty()


def test_lef_names_are_routing_layers_of_the_kit_technology_lef(kit_root):
    text = (kit_root / "/".join(sg13g2.TECHNOLOGY_LEF)).read_text()
    routing = set(re.findall(r"^LAYER (\S+)\s+TYPE\s+ROUTING", text, re.MULTILINE))
    assert set(sg13g2.LEF_METALS.values()) <= routing
    assert re.search(r"DATABASE MICRONS (\d+)", text).group(1) == str(sg13g2.LEF_DATABASE_UNITS)
    assert all(f"{metal}.pin" in sg13g2.LAYERS for metal in sg13g2.LEF_METALS)
