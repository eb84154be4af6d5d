"""The tapped ladder: its terminals and refused sizes, the built ladder15, and the bench's INL by hand."""

import json
import sys

import pytest

from conftest import BUILD, CASES, ROOT, assert_refused, build_cell, built_record
from rfcells.cells import ladder
from spice import kit_models, model_header, read_figure, run_spicelib

CELL = "ladder15"
BENCH = ROOT / "benches" / "ladder.sp"
TAPS = 15
VREF = 1.2
LSB = VREF / (TAPS + 1)

# Hand resistance of one rppd unit of w = 1 um from the kit's PCell values, the sum that tests/test_resistor.py
# holds against ngspice: 260 ohm/sq over l / (w + 0.006 um) squares and 35 ohm at each head.
SHEET = 260.0
WIDTH = 1.006
HEADS = 2 * 35.0


def parameters(**changed):
    given = {"kind": "rppd", "w": 1000, "l": 4000, "bends": 0, "taps": TAPS}
    given.update(changed)
    return given


# the primitive

def test_terminals_follow_the_tap_count():
    assert ladder.terminals(parameters()) == ("TOP", "BOTTOM", *[f"T{k}" for k in range(1, 16)], "B")
    assert ladder.terminals(parameters(taps=1)) == ("TOP", "BOTTOM", "T1", "B")


@pytest.mark.parametrize("changed, parameter", [({"taps": 0}, "taps"), ({"taps": -1}, "taps"), ({"w": 495}, "w")])
def test_refused_ladder_names_its_parameter(changed, parameter):
    assert_refused(ladder, parameters(**changed), parameter)


def test_one_tap_builds_two_units_and_its_pin(kit_root, tmp_path):
    result = build_cell(CASES / "descriptions" / "ladder_one_tap.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    record = json.loads((tmp_path / "records" / "ladder_one_tap.json").read_text())
    assert [device["dummy"] for device in record["devices"]] == [False, False, True, True]
    assert {pin["name"]: pin["layer"] for pin in record["pins"]} == {
        "TOP": "Metal2", "BOTTOM": "Metal2", "T1": "Metal2", "VSS": "Metal1"}


def test_ladder15_holds_sixteen_units_in_one_chain_and_two_dummies():
    record = built_record(CELL)
    units = [device for device in record.devices if not device.dummy]
    assert len(units) == 16 and len(record.devices) == 18
    nodes = ["BOTTOM", *[f"T{k}" for k in range(1, 16)], "TOP"]
    joined = [{device.terminals["1"], device.terminals["2"]} for device in units]
    assert joined == [{low, high} for low, high in zip(nodes, nodes[1:])]
    assert {device.terminals["bn"] for device in record.devices} == {"VSS"}
    assert {tuple(sorted(device.params.items())) for device in record.devices} == {
        (("b", 0), ("l", 4000), ("ps", 180), ("w", 1000))}


def test_ladder15_brings_every_tap_out_on_metal2():
    record = built_record(CELL)
    layers = {pin.name: pin.layer for pin in record.pins}
    assert list(layers) == ["TOP", "BOTTOM", *[f"T{k}" for k in range(1, 16)], "VSS"]
    assert layers.pop("VSS") == "Metal1" and set(layers.values()) == {"Metal2"}
    assert record.ring_net == "VSS"


# the bench by hand

def unit_ohm(length):
    return SHEET * length / WIDTH + HEADS


def hand_inl(length):
    """INL in LSB of the ladder with one end unit of the given stripe length, the others of 4 um.

    The tap next to that unit moves most, by 15 delta / (16 + delta) LSB.
    """
    delta = unit_ohm(length) / unit_ohm(4.0) - 1
    return TAPS * abs(delta) / (TAPS + 1 + delta)


def schematic():
    path = BUILD / "netlist" / f"{CELL}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing, so run make build first")
    return path.read_text()


@pytest.fixture
def models(kit_root):
    return kit_models(kit_root)


def bench(models, folder, netlist):
    """The bench's inl_lsb and the tap voltages of its operating point, at tt and 27 C without mismatch."""
    title, body = BENCH.read_text().split("\n", 1)

    # The dot card repeats the control section's op so that spicelib gets a raw file of the taps.
    body = body.replace("\n.end\n", "\n.op\n.end\n")
    deck = title + "\n" + model_header(models, "tt", 27, vdd=VREF) + netlist + body
    raw = run_spicelib(deck, folder, models)
    taps = [raw.get_trace(f"v(t{k})").get_wave(0)[0] for k in range(1, TAPS + 1)]
    return read_figure((folder / "deck.log").read_text(), "inl_lsb"), taps


def tap_errors(taps):
    return [tap / LSB - k for k, tap in enumerate(taps, start=1)]


def test_hand_figures_of_the_planted_units():
    # delta = 258.4 / 1103.8 either way, and 15 delta / (16 + delta) for a longer and a shorter unit
    assert hand_inl(5.0) == pytest.approx(0.2163, abs=1e-4)
    assert hand_inl(3.0) == pytest.approx(0.2228, abs=1e-4)
    assert hand_inl(4.0) == 0


def test_taps_of_the_schematic_sit_at_sixteenths(models, tmp_path):
    inl, taps = bench(models, tmp_path, schematic())
    assert max(abs(error) for error in tap_errors(taps)) < 1e-4
    assert inl < 1e-4


# Units 0 and 15 move opposite ends of the ladder, T1 up and T15 down, so both orders of the worst tap are held.
@pytest.mark.parametrize("unit, length, worst", [(0, 5.0, 1), (15, 5.0, 15), (0, 3.0, 1)])
def test_planted_unit_gives_the_hand_inl(models, tmp_path, unit, length, worst):
    lines = schematic().splitlines()
    planted = [index for index, line in enumerate(lines) if line.startswith(f"XL1_R{unit} ")]
    assert len(planted) == 1 and "l=4u" in lines[planted[0]]
    lines[planted[0]] = lines[planted[0]].replace("l=4u", f"l={length:g}u")

    inl, taps = bench(models, tmp_path, "\n".join(lines) + "\n")
    errors = tap_errors(taps)
    assert inl == pytest.approx(hand_inl(length), rel=0.1)
    assert inl == pytest.approx(max(abs(error) for error in errors), rel=1e-6)
    assert max(range(TAPS), key=lambda index: abs(errors[index])) + 1 == worst


def test_netlist_without_a_tap_fails_the_bench(models, tmp_path):
    text = schematic().replace(" T15 VSS\n", " VSS\n", 1)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        bench(models, tmp_path, text)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "BUILD", tmp_path)
    with pytest.raises(FileNotFoundError):
        schematic()
