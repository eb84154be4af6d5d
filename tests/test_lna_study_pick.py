import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "lna_study"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("lna_study", ROOT / "tools" / "lna_study.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(nf_ss, nf_ff, s21=15.0):
    corner = {"sp.s11_max_db": -15.0, "sp.s21_db": s21, "p1db.p1db_in_dbm": -17.0, "iip3.iip3_dbm": -6.0,
              "op.idd_ma": 4.5}
    return {"ss_hot": dict(corner, **{"noise.nf_max_db": nf_ss}), "ff_cold": dict(corner, **{"noise.nf_max_db": nf_ff})}


def test_limits_keep_the_rows_held_at_every_corner(study):
    rows = study.limits()
    assert rows["nf"] == ("noise.nf_max_db", None, 3.5)
    assert rows["im3_slope"] == ("iip3.im3_slope", 2.7, 3.3)
    assert "s22_band" not in rows and "idd_mismatch" not in rows


def test_limits_of_a_missing_or_garbled_file_fail(study, tmp_path):
    with pytest.raises(study.StudyError):
        study.limits(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = \n")
    with pytest.raises(study.StudyError):
        study.limits(garbled)


def test_margin_just_past_each_limit(study):
    assert study.margin(3.51, None, 3.5) == pytest.approx(-0.01)
    assert study.margin(3.49, None, 3.5) == pytest.approx(0.01)
    assert study.margin(-20.01, -20, None) == pytest.approx(-0.01)
    assert study.margin(3.29, 2.7, 3.3) == pytest.approx(0.01)
    assert study.margin(2.69, 2.7, 3.3) == pytest.approx(-0.01)
    with pytest.raises(study.StudyError):
        study.margin(1.0, None, None)


def test_smallest_margin_finds_the_worst_corner_in_both_orders(study):
    rows = study.limits()
    assert study.smallest_margin(figures(3.4, 2.0), rows)[1:] == ("nf", "ss_hot")
    assert study.smallest_margin(figures(2.0, 3.4), rows)[1:] == ("nf", "ff_cold")
    assert study.smallest_margin(figures(3.4, 2.0), rows)[0] == pytest.approx(0.1)


def test_smallest_margin_without_a_figure_fails(study):
    broken = figures(3.0, 2.0)
    del broken["ff_cold"]["iip3.iip3_dbm"]
    with pytest.raises(study.StudyError):
        study.smallest_margin(broken, study.limits())


def test_pick_takes_the_largest_smallest_margin_in_both_orders(study):
    rows = study.limits()
    good = study.Point("good", figures=figures(3.3, 2.0))
    poor = study.Point("poor", figures=figures(3.45, 2.0))
    assert study.pick([good, poor], rows).name == "good"
    assert study.pick([poor, good], rows).name == "good"


def test_pick_never_takes_a_failed_point(study):
    rows = study.limits()
    failed = study.Point("failed", figures=figures(1.0, 1.0), error="SizingError: no lg spiral")
    poor = study.Point("poor", figures=figures(3.45, 2.0))
    assert study.pick([failed, poor], rows).name == "poor"
    with pytest.raises(study.StudyError):
        study.pick([failed], rows)


def test_parse_reads_signoff_lines_and_fails_without_a_bench(study):
    text = (FIXTURES / "sim_sp_noise_ss_hot.txt").read_text()
    found = study.parse(text, ("sp", "noise"), "ss_hot")
    assert found["noise.nf_max_db"] == pytest.approx(3.4075)
    assert found["sp.s21_db"] == pytest.approx(15.513)
    with pytest.raises(study.StudyError):
        study.parse(text, ("sp", "noise", "p1db"), "ss_hot")
    with pytest.raises(study.StudyError):
        study.parse(text, ("sp",), "tt")


def test_sweep_table_prints_a_failed_point_and_fails_on_a_missing_one(study):
    sweep = study.Sweep("rd", "Rd", "Rd ohm", (("500", {"rd": 500.0}), ("900", {"rd": 900.0})))
    entry = {"error": "", "figures": figures(3.4, 2.0), "sizing": {"m1_ma": 2.5, "lg_nh": 13.0, "lg_q85": 9.0,
                                                                      "cc_ff": 56.7}}
    failed = {"error": "SizingError: no lg spiral of 20.00 nH in its families", "figures": {}, "sizing": {}}
    text = study.sweep_table(sweep, {"rd_0": entry, "rd_1": failed})
    assert "3.40" in text and "no lg spiral" in text
    with pytest.raises(study.StudyError):
        study.sweep_table(sweep, {"rd_0": entry})


def test_smallest_margin_takes_idd_as_a_power_ratio(study):
    rows = study.limits()
    tight = figures(3.0, 2.0)
    tight["ss_hot"]["op.idd_ma"] = 4.95
    value, row, corner = study.smallest_margin(tight, rows)
    assert (row, corner) == ("idd", "ss_hot")
    assert value == pytest.approx(10 * math.log10(5 / 4.95))
