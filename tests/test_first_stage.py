import pytest

from conftest import BUILD
from test_pex_devices import instance_lines

CELL = "lna_first_stage"


def netlist(folder):
    path = BUILD / folder / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    return path.read_text()


def test_extracted_first_stage_writes_each_drawn_row_as_the_schematic_does():
    schematic = instance_lines(netlist("netlist"))
    extracted = instance_lines(netlist("extracted"))
    assert sorted(extracted) == sorted(schematic)
    assert len([name for name in extracted if name.startswith(("XM1_M", "XM2_M"))]) == 10 + 4
    for name, (_, model, params) in schematic.items():
        _, extracted_model, extracted_params = extracted[name]
        assert extracted_model == model
        assert {key: extracted_params.get(key) for key in ("w", "l", "ng")} == \
            {key: params.get(key) for key in ("w", "l", "ng")}, name
        assert extracted_params.get("rfmode") == params.get("rfmode"), name
        assert extracted_params.get("pre_layout") == "0", name


def test_every_rf_instance_of_the_first_stage_carries_rfmode():
    extracted = instance_lines(netlist("extracted"))
    rf = [name for name, (_, _, params) in extracted.items() if params.get("rfmode") == "1"]
    assert len(rf) == len(extracted) and rf
