import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("lna_study", ROOT / "tools" / "lna_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

LIMITS = {"nf": ("noise.nf_max_db", None, 3.5), "idd": ("op.idd_ma", None, 5.0),
          "s21": ("sp.s21_db", 12.0, None), "s11_band": ("sp.s11_max_db", None, -10.0)}


def figures(nf=3.0, idd=4.5, s21=15.0, s11=-15.0):
    return {"noise.nf_max_db": nf, "op.idd_ma": idd, "sp.s21_db": s21, "sp.s11_max_db": s11}


def point(name, by_corner, error=""):
    found = study.Point(name, {"bias_law": name})
    found.figures = by_corner
    found.error = error
    return found


def test_limits_come_from_the_locked_file():
    assert study.bias_limits() == LIMITS


@pytest.mark.parametrize("text", ["", "[[spec]]\nname = 'nf'\n", "not toml ["])
def test_a_limits_file_without_the_rows_fails(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.bias_limits(path)


@pytest.mark.parametrize("row, value, sign", [
    ("nf", 3.501, -1), ("nf", 3.499, 1), ("idd", 5.001, -1), ("idd", 4.999, 1),
    ("s21", 11.999, -1), ("s21", 12.001, 1), ("s11_band", -9.999, -1), ("s11_band", -10.001, 1)])
def test_margin_just_past_and_inside_each_limit(row, value, sign):
    _, least, most = LIMITS[row]
    assert math.copysign(1, study.bias_margin_db(row, value, least, most)) == sign


def test_idd_margin_is_the_power_ratio_in_db():
    assert study.bias_margin_db("idd", 2.5, None, 5.0) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("row, value", [("nf", float("nan")), ("idd", 0.0), ("idd", -1.0)])
def test_a_figure_that_is_no_number_or_no_current_fails(row, value):
    _, least, most = LIMITS[row]
    with pytest.raises(study.StudyError):
        study.bias_margin_db(row, value, least, most)


def test_smallest_margin_finds_the_worst_corner_in_either_order():
    worse = {"ss_hot": figures(nf=3.45), "ff_hot": figures(idd=4.99)}
    for corners in (("ss_hot", "ff_hot"), ("ff_hot", "ss_hot")):
        margin, row, corner = study.bias_smallest_margin(worse, corners, LIMITS)
        assert (row, corner) == ("idd", "ff_hot")
        assert margin == pytest.approx(10 * math.log10(5 / 4.99))


def test_a_missing_figure_fails():
    broken = {"tt": figures()}
    del broken["tt"]["op.idd_ma"]
    with pytest.raises(study.StudyError, match="no op.idd_ma at tt"):
        study.bias_smallest_margin(broken, ("tt",), LIMITS)
    with pytest.raises(study.StudyError, match="at ss_hot"):
        study.bias_smallest_margin({"tt": figures()}, ("tt", "ss_hot"), LIMITS)


def test_the_pick_takes_the_largest_smallest_margin_in_either_order():
    better = point("blend", {"tt": figures(nf=3.4, idd=4.9)})
    worse = point("constant_gm", {"tt": figures(nf=3.2, idd=6.6)})
    assert study.bias_pick([better, worse], ("tt",), LIMITS) is better
    assert study.bias_pick([worse, better], ("tt",), LIMITS) is better


def test_a_failed_law_takes_no_part_and_none_left_fails():
    failed = point("triode", {}, error="StudyError: no figures")
    passed = point("resistor", {"tt": figures(idd=5.7)})
    assert study.bias_pick([failed, passed], ("tt",), LIMITS) is passed
    with pytest.raises(study.StudyError, match="every law failed"):
        study.bias_pick([failed], ("tt",), LIMITS)


def test_the_crossings_configuration_includes_the_block_and_adds_each_crossing(tmp_path):
    import tomllib
    written = tomllib.loads(study.bias_config(tmp_path / "corners.toml").read_text())
    assert written["include"] == "signoff/lna.toml"
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert set(corners) == set(study.lna.CROSSINGS)
    assert corners["ss_cold"] == {"name": "ss_cold", "process": "ss", "vdd": 1.14, "temp": -40, "res": "wcs",
                                  "cap": "wcs"}
    assert "res" not in corners["sf"]
