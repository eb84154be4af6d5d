import importlib.util
import json
import re
import shutil
import subprocess
import types

import pytest

from conftest import BUILD, CASES, ROOT, laid_out_designs
from rfcells.checks import rules
from rfcells.kit import sg13g2

SPEC = importlib.util.spec_from_file_location("rule_layouts", CASES / "rules" / "layouts.py")
layouts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(layouts)

CASE_LIST = layouts.all_cases()
CELLS = [path.stem for path in laid_out_designs()]
SPIRAL_CELLS = [path.stem for path in laid_out_designs() if 'primitive = "spiral"' in path.read_text()]
LINE = re.compile(r"^(\S+): (\S+) on (\S+) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um: (.+)$")

# one grid step, in um
PLACE = 0.005 + 1e-9


def placed(found):
    return sorted((violation.rule, violation.x, violation.y) for violation in found)


def same_places(found, expected):
    found, expected = sorted(found), sorted(expected)
    return len(found) == len(expected) and all(
        rule == want_rule and abs(x - want_x) <= PLACE and abs(y - want_y) <= PLACE
        for (rule, x, y), (want_rule, want_x, want_y) in zip(found, expected))


# kit values

def test_kit_values_match_the_kit_deck(kit_root):
    path = kit_root / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    values = json.loads(path.read_text())["drc_rules"]
    for rule, entry in sg13g2.WIDE_SPACING.items():
        key = rule.replace(".", "_")
        assert sg13g2.RULES[rule] == round(values[key] * 1000), rule
        assert entry["width"] == round(values[f"{key}_w"] * 1000), rule
        assert entry["run"] == round(values[f"{key}_cr"] * 1000), rule
    assert sg13g2.RULES["LU.b"] == round(values["LU_b"] * 1000)


def test_every_layer_of_the_rules_is_in_the_kit():
    for name in rules.layer_names(sg13g2):
        assert name in sg13g2.LAYERS


# cases

@pytest.mark.parametrize("case", CASE_LIST, ids=lambda case: case.name)
def test_case(case, tmp_path):
    cell, found = rules.check(str(layouts.write(case, tmp_path)), sg13g2)
    assert cell == case.name
    assert same_places(placed(found), case.expected), placed(found)


def test_cases_hold_each_limit_inside_and_outside():
    names = {case.name for case in CASE_LIST}
    for entry in sg13g2.WIDE_SPACING.values():
        key = next(iter(entry["layers"].values())).replace(".", "_")
        for limit in ("width", "run", "space", "wide_pair"):
            assert {f"{key}_{limit}_inside", f"{key}_{limit}_outside"} <= names
    assert {"lu_axis_inside", "lu_axis_outside", "lu_diagonal_inside", "lu_diagonal_outside"} <= names


def test_place_matcher_refuses_a_far_place():
    assert not same_places([("M2.e", 0.542, 0.550)], [("M2.e", 0.542, 0.556)])
    assert not same_places([("M2.e", 0.542, 0.550)], [("M3.e", 0.542, 0.550)])
    assert not same_places([], [("LU.b", 1.0, 0.5)])


def test_report_has_one_line_for_each_violation(tmp_path, capsys):
    case = next(case for case in CASE_LIST if case.name == "sides_nearer_left")
    assert rules.main(["--kit", "ihp-sg13g2", str(layouts.write(case, tmp_path))]) == 1
    output = capsys.readouterr().out.splitlines()
    matched = [LINE.match(line) for line in output[:-1]]
    assert all(matched) and len(matched) == 2
    assert {(match[1], match[2], match[3]) for match in matched} == {("sides_nearer_left", "M2.e", "Metal2")}
    assert {match[4] for match in matched} == {"-0.105", "0.540"}
    assert output[-1] == "rules failed on 1 of 1 layouts"


def test_clean_layout_passes(tmp_path, capsys):
    case = next(case for case in CASE_LIST if case.name == "M2_e_space_inside")
    assert rules.main(["--kit", "ihp-sg13g2", str(layouts.write(case, tmp_path))]) == 0
    assert capsys.readouterr().out.startswith("M2_e_space_inside: pass (")


def test_one_violation_fails_a_run_of_several(tmp_path, capsys):
    names = ("M2_e_space_inside", "lu_axis_outside", "TM2_bR_space_inside")
    paths = [str(layouts.write(case, tmp_path)) for case in CASE_LIST if case.name in names]
    assert rules.main(["--kit", "ihp-sg13g2", *paths]) == 1
    output = capsys.readouterr().out
    assert output.count(": pass (") == 2 and output.endswith("rules failed on 1 of 3 layouts\n")


# inputs that can't be judged

@pytest.mark.parametrize("name, says", [
    ("text", "can't be read as a layout"),
    ("truncated", "can't be read as a layout"),
    ("empty_file", "can't be read as a layout"),
    ("no_shapes", "holds no shapes"),
    ("two_tops", "holds 2 top cells"),
])
def test_broken_layout_fails(name, says, tmp_path, capsys):
    path = layouts.broken(tmp_path)[name]
    assert rules.main(["--kit", "ihp-sg13g2", str(path)]) == 1
    assert f"{path} {says}" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    assert rules.main(["--kit", "ihp-sg13g2", str(path)]) == 1
    assert f"{path} is missing" in capsys.readouterr().out


def test_unknown_kit_fails(tmp_path, capsys):
    path = layouts.write(CASE_LIST[0], tmp_path)
    with pytest.raises(SystemExit) as stop:
        rules.main(["--kit", "nokit", str(path)])
    assert stop.value.code != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# built cells, which make test builds first

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make layouts first")
    name, found = rules.check(str(path), sg13g2)
    assert [violation.line(name) for violation in found] == []


@pytest.mark.parametrize("cell", SPIRAL_CELLS)
def test_built_spiral_needs_the_inductor_exemption(cell):
    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make layouts first")
    unexempted = types.SimpleNamespace(**vars(sg13g2))
    unexempted.WIDE_SPACING = {rule: {key: value for key, value in entry.items() if key != "exempt"}
                               for rule, entry in sg13g2.WIDE_SPACING.items()}
    _, found = rules.check(str(path), unexempted)
    assert found and {violation.rule for violation in found} == {"TM2.bR"}


# against signoff's DRC

SIGNOFF_ITEM = re.compile(r"fail (\S+)/(\S+): .* at \((-?[\d.]+), (-?[\d.]+)\)")


def signoff_drc(case, folder):
    """signoff's DRC on one case, as its exit code, its output and its failed items as rule and place."""
    (folder / "signoff").mkdir(parents=True)
    (folder / "build" / "gds").mkdir(parents=True)
    layouts.write(case, folder / "build" / "gds")
    (folder / "signoff" / "rules.limits.toml").write_text('kind = "analog"\nkit = "ihp-sg13g2"\n')
    (folder / "signoff" / "rules.toml").write_text(
        'include = "signoff/rules.limits.toml"\nname = "rules"\n\n[library]\n'
        f'cells = ["{case.name}"]\nlayout = "build/gds/{{cell}}.gds"\n')
    result = subprocess.run(["signoff", "run", "signoff/rules.toml", "--only", "drc"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    items = [(match[2], float(match[3]), float(match[4])) for match in SIGNOFF_ITEM.finditer(result.stdout)
             if match[1] == case.name]
    return result, items


@pytest.mark.slow
@pytest.mark.parametrize("name", ["M2_e_space_outside", "M2_e_space_inside"])
def test_rules_agree_with_signoff_drc(name, tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    case = next(case for case in CASE_LIST if case.name == name)
    result, theirs = signoff_drc(case, tmp_path / "project")
    _, ours = rules.check(str(layouts.write(case, tmp_path)), sg13g2)
    if case.expected:
        assert result.returncode == 1 and "FAIL  drc" in result.stdout, result.stdout + result.stderr
        assert same_places(theirs, case.expected), result.stdout
    else:
        assert result.returncode == 0 and "PASS  drc" in result.stdout, result.stdout + result.stderr
        assert theirs == []
    assert same_places(placed(ours), theirs)
