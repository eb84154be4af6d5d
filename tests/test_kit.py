import json
import re

import pytest

from conftest import CASES, build_cell
from rfcells import kit
from rfcells.kit import sg13g2


def test_known_kit_loads():
    assert kit.load("ihp-sg13g2") is sg13g2


def test_unknown_kit_stops_with_its_name():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'.*ihp-sg13g2"):
        kit.load("nokit")


def test_missing_pdk_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        sg13g2.root()


def test_pdk_root_without_the_kit_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="not found under PDK_ROOT"):
        sg13g2.root()


def test_layers_match_the_kit_layer_properties(kit_root):
    text = (kit_root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").read_text()
    names = re.findall(r"<name>([^<]+)</name>\s*(?:<[^>]+>[^<]*</[^>]+>\s*)*?<source>(\d+)/(\d+)", text)
    table = {name: (int(number), int(datatype)) for name, number, datatype in names}
    assert len(table) > 50
    for name, pair in sg13g2.LAYERS.items():
        kit_name = name if "." in name else f"{name}.drawing"
        if kit_name.endswith(".text") and kit_name not in table:
            kit_name = kit_name.replace(".text", ".label")
        assert table.get(kit_name) == pair, f"{name} is {pair} here and {table.get(kit_name)} in the kit"


def test_rules_match_the_kit_technology_values(kit_root):
    path = kit_root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    compared = 0
    for name, value in sg13g2.RULES.items():
        key = name.replace(".", "_")
        if key in params:
            scale = 1e6 if name in sg13g2.AREA_RULES else 1e3
            assert round(float(params[key]) * scale) == value, f"rule {name}"
            compared += 1
    assert compared >= 25


@pytest.mark.parametrize("kind", sorted(sg13g2.RESISTOR_SIZES))
def test_resistor_sizes_match_the_kit_technology_values(kit_root, kind):
    path = kit_root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    sizes = sg13g2.RESISTOR_SIZES[kind]
    for name, key in (("width", "minW"), ("length", "minL"), ("space", "minPS")):
        assert round(float(params[f"{kind}_{key}"].rstrip("u")) * 1000) == sizes[name], f"{kind} {name}"

    # the rsil PCell has no b, whatever its technology values allow
    assert sizes["bends"] == (int(params[f"{kind}_maxB"]) if kind == "rppd" else 0)


def test_klayout_environment_points_at_the_kit(kit_root):
    env = sg13g2.klayout_environment()
    assert env["KLAYOUT_PATH"] == str(kit_root / "libs.tech" / "klayout")
    assert (kit_root / "libs.tech" / "klayout" / "tech" / "sg13g2.lyt").is_file()


def test_description_of_an_unknown_kit_stops_the_build(kit_root, tmp_path):
    result = build_cell(CASES / "descriptions" / "nokit.toml", tmp_path)
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "gds").exists()
