import pytest

from conftest import CASES
from rfcells import description

FOLDER = CASES / "descriptions"


def test_good_description_reads():
    desc = description.read(FOLDER / "good.toml")
    assert desc.name == "good"
    assert desc.kit == "ihp-sg13g2"
    assert desc.ports == ["D", "G", "S", "VSS"]
    (inst,) = desc.instances
    assert inst.slot == (2, 3)
    assert inst.orientation == "MX"
    assert inst.parameters == {"type": "nmos", "w": 2000, "l": 500, "fingers": 8}
    assert all(isinstance(inst.parameters[key], int) for key in ("w", "l", "fingers"))
    assert inst.pins["B"] == "VSS"
    assert desc.nets[0].layer == "Metal2"
    assert desc.nets[0].width == 500


@pytest.mark.parametrize("case, field", [
    ("missing_fingers", "instance M1.parameters: missing field 'fingers'"),
    ("garbled_fingers", "instance M1.parameters.fingers: expected int, got 'eight'"),
    ("zero_fingers", "instance M1.parameters.fingers: must be positive"),
    ("wrong_type", "instance M1.parameters.type: expected one of nmos, pmos, got 'nfet'"),
    ("missing_kit", "cell: missing field 'kit'"),
    ("garbled_slot", "instance M1.slot: expected two whole grid steps"),
    ("garbled_orientation", "instance M1.orientation"),
    ("unknown_primitive", "instance M1.primitive: unknown primitive 'bjt'"),
    ("unknown_terminal", "instance M1.pins.X: mosfet has no terminal X"),
    ("missing_terminal", "instance M1.pins: missing field 'B'"),
    ("port_on_no_pin", "cell.ports: port VDD is on no instance pin"),
    ("net_on_no_instance", "net S.pins: expected INSTANCE.TERMINAL, got 'M2.S'"),
    ("not_toml", "not valid TOML"),
    ("fractional_width", "instance M1.parameters.w: 2.0005 um is not a whole number of nanometres"),
    ("unknown_field", "instance M1.orientaton: unknown field"),
    ("unknown_table", "nets: unknown field"),
    ("unknown_parameter", "instance M1.parameters.m: unknown parameter"),
    ("res_negative_bends", "instance R1.parameters.bends: must be at least 0, got -1"),
    ("res_zero_units", "instance R1.parameters.units: must be positive, got 0"),
    ("res_unknown_kind", "instance R1.parameters.kind: expected one of rppd, rsil, got 'rhigh'"),
    ("spiral_shield_number", "instance L1.parameters.shield: expected bool, got 1"),
    ("spiral_shield_word", "instance L1.parameters.shield: expected bool, got 'yes'"),
    ("ladder_zero_taps", "instance L1.parameters.taps: must be positive, got 0"),
    ("ladder_missing_tap", "instance L1.pins: missing field 'T7'"),
    ("ladder_tap_beyond", "instance L1.pins.T3: ladder has no terminal T3"),
    ("layout_word", "cell.layout: expected bool, got 'no'"),
])
def test_bad_description_names_file_and_field(case, field):
    path = FOLDER / f"{case}.toml"
    with pytest.raises(description.DescriptionError) as error:
        description.read(path)
    assert str(error.value).startswith(f"{path}: ")
    assert field in str(error.value)


def test_layout_reads_true_unless_given_false():
    assert description.read(FOLDER / "good.toml").layout is True
    assert description.read(FOLDER / "schematic_only.toml").layout is False


def test_shield_left_out_reads_false():
    (inst,) = description.read(FOLDER / "spiral_unshielded.toml").instances
    assert inst.parameters["shield"] is False


def test_shield_true_reads_true():
    (inst,) = description.read(CASES.parents[1] / "designs" / "spiral_8n_shielded.toml").instances
    assert inst.parameters["shield"] is True


def test_missing_description_fails(tmp_path):
    with pytest.raises(description.DescriptionError, match="no such description"):
        description.read(tmp_path / "absent.toml")


def test_every_committed_design_reads():
    designs = sorted((CASES.parents[1] / "designs").glob("*.toml"))
    assert {"mirror1to4", "nmos8", "pmos8", "nmos2_min", "mirror1to8", "res_rppd", "res_rsil",
            "res_rppd_bent"} <= {path.stem for path in designs}
    for path in designs:
        assert description.read(path).name == path.stem
