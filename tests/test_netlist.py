import json
import re

import klayout.db as db
import pytest

from conftest import BUILD, ROOT, laid_out_designs
from rfcells import description, netlist
from rfcells.kit import sg13g2
from rfcells.parameters import micrometres
from rfcells.record import Device, Record

DESIGNS = {path.stem: description.read(path) for path in sorted((ROOT / "designs").glob("*.toml"))}
CELLS = sorted(DESIGNS)
MIRRORS = [name for name in CELLS if DESIGNS[name].instances[0].primitive == "current_mirror"]


def built(cell):
    record_path = BUILD / "records" / f"{cell}.json"
    netlist_path = BUILD / "netlist" / f"{cell}.spice"
    for path in (record_path, netlist_path):
        if not path.is_file():
            pytest.fail(f"{path} is missing, so run make build first")
    return Record.from_dict(json.loads(record_path.read_text())), netlist_path.read_text()


def instances(text):
    lines = [line.split() for line in text.splitlines() if line[:1] in "Xx"]
    parsed = {}
    for words in lines:
        split = next(index for index, word in enumerate(words) if "=" in word)
        params = dict(word.split("=", 1) for word in words[split:])
        parsed[words[0][1:]] = {"nets": words[1:split - 1], "model": words[split - 1], "params": params}
    return parsed


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_writes_exactly_the_record(cell):
    record, text = built(cell)
    written = instances(text)
    assert sorted(written) == sorted(device.name for device in record.devices)
    for device in record.devices:
        line = written[device.name]
        assert line["model"] == device.model
        assert line["nets"] == list(device.terminals.values())
        if "ng" in device.params:
            assert int(line["params"]["ng"]) == device.params["ng"]
        assert "w" in device.params
        for key in netlist.LENGTHS:
            if key in device.params:
                assert line["params"][key] == f"{device.params[key] / 1000:g}u"
        for key in ("b", "nr_r"):
            if key in device.params:
                assert int(line["params"][key]) == device.params[key]
        assert set(line["params"]) == set(device.params)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("cell, fingers, dummies", [
    ("nmos8", [8], 2), ("pmos8", [8], 2), ("nmos2_min", [2], 2), ("pmos16_long", [16], 2),
    ("mirror1to1", [2] * 4, 2), ("mirror1to2", [2] * 6, 2), ("mirror1to4", [2] * 20, 2), ("mirror1to8", [2] * 18, 2),
    ("pair_cc", [2] * 8, 2), ("pair_cc_rows", [2] * 8, 4), ("pair_id", [2] * 8, 2),
])
def test_finger_counts(cell, fingers, dummies):
    record, _ = built(cell)
    real = [device.params["ng"] for device in record.devices if not device.dummy]
    spare = [device for device in record.devices if device.dummy]
    assert real == fingers
    assert len(spare) == dummies and all(device.params["ng"] == 1 for device in spare)


@pytest.mark.parametrize("cell", [path.stem for path in laid_out_designs()])
def test_drawn_gates_equal_the_netlist_fingers(cell):
    record, text = built(cell)
    layout = db.Layout()
    gds = BUILD / "gds" / f"{cell}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing, so run make build first")
    layout.read(str(gds))
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.LAYERS["GatPoly"])))
    activ = db.Region(top.begin_shapes_rec(layout.layer(*sg13g2.LAYERS["Activ"])))
    gates = (poly & activ).merged().count()

    # a resistor's heads are poly off the Activ, so a cell without MOS devices draws no gate
    lines = instances(text).values()
    mos = [line for line in lines if line["model"] in sg13g2.MOS_MODELS.values()]
    assert all("ng" not in line["params"] for line in lines if line not in mos)
    assert gates == sum(int(line["params"]["ng"]) for line in mos)


@pytest.mark.parametrize("cell", MIRRORS)
def test_mirror_reference_and_output_units(cell):
    record, _ = built(cell)
    given = DESIGNS[cell].instances[0].parameters
    drains = [device.terminals["d"] for device in record.devices if not device.dummy]
    assert drains.count("IN") == given["reference_units"]
    assert drains.count("OUT") == given["reference_units"] * given["ratio"]


def test_multiplier_is_refused():
    device = Device("M1", "sg13_lv_nmos", {"d": "D", "g": "G", "s": "S", "b": "B"},
                    {"w": 1000, "l": 130, "ng": 1, "m": 2})
    with pytest.raises(ValueError, match="repeat the instance"):
        netlist.write(Record(cell="bad", devices=[device]), ["D", "G", "S", "B"], "test")


def test_one_line_per_device():
    devices = [Device(f"M{n}", "sg13_lv_pmos", {"d": "D", "g": "G", "s": "S", "b": "B"},
                      {"w": 2500, "l": 130, "ng": 2}) for n in range(3)]
    text = netlist.write(Record(cell="three", devices=devices), ["D", "G", "S", "B"], "test")
    assert text.count("sg13_lv_pmos w=2.5u l=0.13u ng=2") == 3
    assert text.splitlines()[1] == ".subckt three D G S B"


@pytest.mark.parametrize("nm, text", [(2500, "2.5u"), (130, "0.13u"), (4000, "4u"), (12345678, "12345.678u"), (5, "0.005u")])
def test_lengths_are_written_exactly(nm, text):
    assert micrometres(nm) == text


def test_spiral_lengths_in_micrometres():
    device = Device("L1", "inductor2", {"p": "P", "m": "M", "sub": "VSS"}, {"w": 8000, "s": 2100, "d": 130000, "nr_r": 4})
    assert netlist.device_line(device) == "XL1 P M VSS inductor2 w=8u s=2.1u d=130u nr_r=4"


def test_passive_terminals_in_record_order():
    device = Device("R1", "rppd", {"1": "A", "2": "B", "bn": "VSS"}, {"w": 500, "l": 2000, "b": 0})
    assert netlist.device_line(device) == "XR1 A B VSS rppd w=0.5u l=2u b=0"


@pytest.mark.parametrize("cell", [name for name in CELLS if "pair" in DESIGNS[name].instances[0].primitive])
def test_pair_devices_split_evenly(cell):
    record, _ = built(cell)
    fingers = DESIGNS[cell].instances[0].parameters["fingers"]
    for side in "AB":
        units = [device for device in record.devices if not device.dummy and device.terminals["d"] == f"D{side}"]
        assert {device.terminals["g"] for device in units} == {f"G{side}"}
        assert sum(device.params["ng"] for device in units) == fingers
