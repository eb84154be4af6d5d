import ast

import pytest

from conftest import CASES, ROOT, assert_refused, build_cell
from rfcells import cells
from rfcells.cells import current_mirror, mosfet
from rfcells.cells.mosfet import FingerRow
from rfcells.kit import sg13g2
from rfcells.parameters import Parameter

KIT = ROOT / "rfcells" / "kit"
KIT_FREE = sorted((ROOT / "rfcells" / "cells").glob("*.py")) + [ROOT / "rfcells" / "tiler.py"]
OUTSIDE_THE_KIT = sorted(path for path in (ROOT / "rfcells").rglob("*.py") if KIT not in path.parents)
KIT_MODULES = sorted(f"rfcells.kit.{path.stem}" for path in KIT.glob("*.py") if path.stem != "__init__")


def dotted(node):
    parts = []
    while isinstance(node, ast.Attribute):
        parts.append(node.attr)
        node = node.value
    return ".".join([node.id, *reversed(parts)]) if isinstance(node, ast.Name) else None


def kit_imports(source, name="source", loader=True):
    """Lines that reach a kit module by import or by name, and the kit loader too unless loader is False."""
    tree = ast.parse(source, filename=name)
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            modules = [base] + [f"{base}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            modules = [node.value]
        elif isinstance(node, ast.Attribute) and isinstance(node.ctx, ast.Load):
            modules = [dotted(node) or ""]
        else:
            continue
        for module in modules:
            if any(module == kit or module.startswith(kit + ".") for kit in KIT_MODULES) or \
                    (loader and module == "rfcells.kit"):
                found.append(node.lineno)
                break
    return sorted(set(found))


# registry

@pytest.mark.parametrize("name", sorted(cells.PRIMITIVES))
def test_each_primitive_declares_terminals_and_parameters(name):
    module = cells.PRIMITIVES[name]
    assert callable(module.build)

    # fixed terminals or a function of the parameters, never both
    assert hasattr(module, "TERMINALS") != callable(getattr(module, "terminals", None))
    if hasattr(module, "TERMINALS"):
        assert module.TERMINALS and all(isinstance(terminal, str) for terminal in module.TERMINALS)
    assert module.PARAMETERS and all(isinstance(parameter, Parameter) for parameter in module.PARAMETERS)
    for parameter in module.PARAMETERS:
        assert parameter.unit in ("", "um")
        assert parameter.kind in (str, int, float, bool)
        assert parameter.default is None or isinstance(parameter.default, parameter.kind)
        assert not parameter.choices or parameter.kind is str


# kit as an argument

@pytest.mark.parametrize("path", KIT_FREE, ids=lambda path: path.name)
def test_cells_and_tiler_take_the_kit_as_an_argument(path):
    assert kit_imports(path.read_text(), str(path)) == []


@pytest.mark.parametrize("path", OUTSIDE_THE_KIT, ids=lambda path: str(path.relative_to(ROOT / "rfcells")))
def test_no_module_outside_the_kit_imports_a_kit(path):
    assert kit_imports(path.read_text(), str(path), loader=False) == []


def test_kit_modules_are_known():
    assert "rfcells.kit.sg13g2" in KIT_MODULES and "rfcells.kit.stack" in KIT_MODULES


@pytest.mark.parametrize("source", [
    "from rfcells.kit import sg13g2\n",
    "from rfcells.kit import sg13g2 as kit\n",
    "import rfcells.kit.sg13g2\n",
    "import rfcells.kit.sg13g2 as kit\n",
    "from rfcells.kit.sg13g2 import RULES\n",
    "from rfcells.kit import stack\n",
    "from rfcells.kit.inductor2 import Spiral\n",
    "import rfcells.kit\nlayers = rfcells.kit.sg13g2.LAYERS\n",
    "from rfcells import kit\nimport importlib\nkit = importlib.import_module('rfcells.kit.sg13g2')\n",
])
@pytest.mark.parametrize("loader", [True, False])
def test_kit_import_is_found(source, loader):
    assert kit_imports(source, loader=loader)


@pytest.mark.parametrize("source, loader, found", [
    ("from rfcells import kit as kits\nprocess = kits.load(name)\n", False, False),
    ("from rfcells import kit as kits\nprocess = kits.load(name)\n", True, True),
    ("import rfcells.kit\nprocess = rfcells.kit.load(name)\n", False, False),
])
def test_kit_loader_is_found_only_where_asked(source, loader, found):
    assert bool(kit_imports(source, loader=loader)) is found


def test_kit_free_source_passes():
    assert kit_imports("import klayout.db as db\nfrom rfcells.record import Device\nNAME = 'sg13g2'\n") == []


def test_garbled_source_fails_the_import_check():
    with pytest.raises(SyntaxError):
        kit_imports("from rfcells.kit import (\n")


# strap bands

def row(finger_width, nets):
    strips = [nets[index % len(nets)] for index in range(3)]
    return FingerRow(kit=sg13g2, polarity="nmos", finger_width=finger_width, length=130,
                     strips=strips, gate="G", bulk="VSS", devices=[], bands=list(nets))


BAND_SETS = [("D", "S"), ("IN", "OUT", "VSS")]


@pytest.mark.parametrize("nets", BAND_SETS)
def test_bands_lie_inside_the_activ_and_fill_it(nets):
    least = row(10_000, nets).least_finger_width(len(nets))
    for finger_width in range(least + (-least) % 10, least + 3000, 10):
        layout = row(finger_width, nets)
        bands = layout.band_boxes()
        assert list(bands) == list(nets)
        spans = list(bands.values())
        for bottom, top in spans:
            assert 0 <= bottom < top <= finger_width
            assert top - bottom >= layout.via_landing
            assert bottom % sg13g2.GRID == 0 and top % sg13g2.GRID == 0
        assert spans[0][1] == finger_width
        for upper, lower in zip(spans, spans[1:]):
            assert upper[0] - lower[1] == layout.band_space
        filled = sum(top - bottom for bottom, top in spans) + (len(spans) - 1) * layout.band_space
        assert 0 <= finger_width - filled < sg13g2.GRID


def test_least_finger_width_is_two_bands_and_a_space():
    layout = row(2000, ("D", "S"))
    rules = sg13g2.RULES
    landing = rules["V1.a"] + 2 * max(rules["V1.c1"], rules["M2.c1"])
    assert layout.least_finger_width(2) == 2 * landing + rules["M2.e"] == 820


# refused sizes

def parameters(**changed):
    given = {"type": "nmos", "w": 2000, "l": 500, "fingers": 8}
    given.update(changed)
    return given


@pytest.mark.parametrize("changed, parameter", [
    ({"w": 810}, "w"),
    ({"w": 825}, "w"),
    ({"l": 120}, "l"),
    ({"l": 135}, "l"),
    ({"fingers": 7}, "fingers"),
    ({"type": "nfet"}, "type"),
])
def test_refused_device_names_its_parameter(changed, parameter):
    assert_refused(mosfet, parameters(**changed), parameter)


@pytest.mark.parametrize("given, parameter", [
    ({"w": 1340, "l": 500, "reference_units": 2, "ratio": 1}, "w"),
    ({"w": 2000, "l": 500, "reference_units": 3, "ratio": 1}, "reference_units"),
])
def test_refused_mirror_names_its_parameter(given, parameter):
    assert_refused(current_mirror, given, parameter)


@pytest.mark.parametrize("case, instance, parameter", [
    ("narrow_finger", "M1", "w"), ("short_gate", "M1", "l"), ("odd_fingers", "M1", "fingers"),
    ("res_narrow", "R1", "w"), ("res_short", "R1", "l"), ("res_rsil_bent", "R1", "bends"),
    ("pair_three_rows", "M1", "rows"), ("mim_small_unit", "X1", "w"), ("mim_odd_columns", "X1", "columns"),
    ("mim_odd_rows", "X1", "rows"), ("spiral_small_d", "L1", "d"), ("spiral_off_grid", "L1", "w"),
])
def test_build_of_a_refused_size_stops_and_names_it(kit_root, tmp_path, case, instance, parameter):
    path = CASES / "descriptions" / f"{case}.toml"
    result = build_cell(path, tmp_path)
    assert result.returncode != 0
    assert f"{path}: instance {instance}: parameter {parameter} " in result.stderr
    assert not (tmp_path / "gds").exists()
