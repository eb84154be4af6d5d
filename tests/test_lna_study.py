import tomllib
import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rfcells import description, rf
from rfcells.sizing import lna
from spice import kit_models, model_header

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lna"
SMALL = (CASES / "small_description.toml").read_text()

spec = importlib.util.spec_from_file_location("lna_study", ROOT / "tools" / "lna_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def read_back(tmp_path, text):
    path = tmp_path / "lna.toml"
    path.write_text(text)
    return description.read(path)


# edits of a description

def test_edit_changes_only_the_named_entries(tmp_path):
    edited = study.edit_instance(SMALL, "RB1", parameters={"l": 7.69}, pins={"PLUS": "IN2"})
    read_back(tmp_path, edited)
    rb1 = study.instance(edited, "RB1")
    assert rb1["parameters"] == {"kind": "rppd", "w": 1.0, "l": 7.69, "bends": 0, "units": 1}
    assert rb1["pins"] == {"PLUS": "IN2", "MINUS": "RFOUT", "B": "VSS"}
    assert study.instance(edited, "CIN") == study.instance(SMALL, "CIN")
    changed = [(old, new) for old, new in zip(SMALL.splitlines(), edited.splitlines()) if old != new]
    assert len(changed) == 2 and len(edited.splitlines()) == len(SMALL.splitlines())
    assert study.edit_instance(SMALL, "CIN") == SMALL


def test_edit_of_an_unknown_instance_parameter_or_pin_fails():
    with pytest.raises(study.StudyError, match="no instance LA"):
        study.edit_instance(SMALL, "LA", parameters={"d": 100.0})
    with pytest.raises(study.StudyError, match="RB1 has no parameters length"):
        study.edit_instance(SMALL, "RB1", parameters={"length": 7.69})
    with pytest.raises(study.StudyError, match="CIN has no pins D"):
        study.edit_instance(SMALL, "CIN", pins={"D": "X"})


def test_added_instance_takes_the_next_slot_and_reads_back(tmp_path):
    added = study.add_instance(SMALL, "loss at the output", "RLOUT", "resistor", study.rppd_parameters(1800),
                               {"PLUS": "RFOUT", "MINUS": "VSS", "B": "VSS"})
    assert added.startswith(SMALL)
    cell = read_back(tmp_path, added)
    loss = cell.instances[-1]
    assert loss.name == "RLOUT" and tuple(loss.slot) == (2 * lna.SLOT_PITCH[0], 0)
    assert study.instance(added, "RLOUT")["parameters"]["l"] == lna.rppd_length(1800) == 6.92
    assert "# loss at the output" in added


def test_an_instance_added_twice_fails():
    with pytest.raises(study.StudyError, match="RB1 already"):
        study.add_instance(SMALL, "again", "RB1", "resistor", study.rppd_parameters(1000),
                           {"PLUS": "RFOUT", "MINUS": "VSS", "B": "VSS"})


def test_rppd_below_500_ohm_is_2_um_wide():
    assert study.rppd_parameters(200)["w"] == 2.0
    assert study.rppd_parameters(500)["w"] == 1.0
    assert study.rppd_parameters(200)["l"] == pytest.approx(2 * 200 / lna.RPPD_SHEET, abs=0.01)


def test_loss_candidates_of_the_committed_description(tmp_path):
    text = study.lossless(study.DESCRIPTION.read_text())
    assert 'name = "RLOUT"' not in text
    candidates = study.loss_candidates(text)
    labels = [label for label, _, _ in candidates]
    assert labels[0] == "none" and candidates[0][2] == text and len(set(labels)) == len(labels)
    for label, _, edited in candidates[1:]:
        assert edited != text
        read_back(tmp_path, edited)


def test_la_cases_keep_the_block_and_move_la(tmp_path):
    from rfcells import kit as kits
    from rfcells.spiral.process import Process

    process = Process.of(kits.load(lna.KIT))
    cases = study.la_cases(study.DESCRIPTION.read_text(), process)
    values = {label: value for label, _, _, value, _ in cases}
    assert values["series_half"] / values["series_x1"] == pytest.approx(0.5, rel=0.01)
    assert values["series_twice"] / values["series_x1"] == pytest.approx(2.0, rel=0.01)
    shunt = read_back(tmp_path, cases[3][4])
    pins = {item.name: item.pins for item in shunt.instances}
    assert pins["M2"]["S"] == "D1" and pins["LA"] == {"p": "D1", "m": "XB", "sub": "VSS"}
    assert pins["CLA"]["C"] == "VSS"


# mu from the wide sweep

def unilateral(frequency, s22, s11=0.2):
    """A two-port with no reverse path, whose mu is 1/|S22| and mu' 1/|S11|."""
    count = len(frequency)
    zeros = np.zeros(count, dtype=complex)
    return rf.network(np.asarray(frequency), np.full(count, s11, dtype=complex), np.full(count, 2.0 + 0j), zeros,
                      np.asarray(s22, dtype=complex))


@pytest.mark.parametrize("s22, least, least_high", [((0.995, 0.5, 0.99, 0.8), 0, 2), ((0.8, 0.99, 0.5, 0.9), 1, 1),
                                                     ((0.9, 0.8, 0.5, 0.995), 3, 3)])
def test_least_mu_in_either_order(s22, least, least_high):
    frequency = [0.1e9, 1e9, 3e9, 10e9]
    figures = study.mu_figures(unilateral(frequency, s22))
    assert figures["mu_min"] == pytest.approx(1 / s22[least])
    assert figures["mu_min_ghz"] == pytest.approx(frequency[least] / 1e9)
    assert figures["mu_high_min"] == pytest.approx(1 / s22[least_high])
    assert figures["mu_high_ghz"] == pytest.approx(frequency[least_high] / 1e9)
    assert figures["mu_low"] == pytest.approx(1 / s22[0])
    assert figures["mu_prime_low"] == pytest.approx(5.0)


def test_a_sweep_that_starts_elsewhere_or_mu_not_a_number_fails():
    with pytest.raises(study.StudyError, match="starts at 0.2 GHz"):
        study.mu_figures(unilateral([0.2e9, 1e9], [0.5, 0.5]))
    with pytest.raises(study.StudyError, match="stops below 1 GHz"):
        study.mu_figures(unilateral([0.1e9, 0.5e9], [0.5, 0.5]))
    with pytest.raises(study.StudyError, match="not a number"), np.errstate(invalid="ignore", divide="ignore"):
        study.mu_figures(unilateral([0.1e9, 1e9], [0.5, 0.5], s11=1.0))


def test_mu_of_the_pad_by_hand(tmp_path, kit_root):
    """The sp bench's wide sweep of the T pad, read by the study, against mu from the pad's hand S-parameters."""
    bench = study.load_bench()
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(model_header(kit_models(kit_root), "tt", 27, vdd=1.2)
                      + f'.include "{ROOT / "models" / "inductor2.lib"}"\n')
    shutil.copy(CASES / "pad.spice", folder / "cells.spice")
    setup = bench.Settings(header, folder / "cells.spice", folder, 1.2, 27)
    bench.sp_bench(setup)
    figures = study.wide_mu(folder / "sp_wide.raw", bench)

    s11, s22, s21 = 7.5 / 107.5, (10 + 7000 / 170 - 50) / (10 + 7000 / 170 + 50), 0.581395
    delta = s11 * s22 - s21 * s21
    mu = (1 - s11 ** 2) / (abs(s22 - delta * s11) + s21 * s21)
    assert figures["mu_low"] == pytest.approx(mu, rel=1e-4)
    assert figures["mu_min"] == pytest.approx(mu, rel=1e-4)


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(study.StudyError, match="wrote no sp_wide.raw"):
        study.wide_mu(tmp_path / "sp_wide.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nPlotname: AC Analysis\nNo. Variables: four\n")
    with pytest.raises(study.StudyError, match="garbled.raw"):
        study.wide_mu(garbled)


# rows, costs and the pick

def point(name, figures=None, error=""):
    return study.Point(name, figures=figures or {}, error=error)


def test_a_failed_point_or_a_missing_figure_is_an_error_row():
    figures = {"sp.s11_max_db": -20.0, "sp.mu_low": 1.0, "sp.mu_min": 1.0, "sp.mu_min_ghz": 0.1,
               "sp.mu_prime_low": 1.0, "noise.nf_max_db": 3.0, "sp.s21_db": 16.0}
    points = [point("a", {"tt": figures}), point("b", error="StudyError: the netlist build failed")]
    rows = study.corner_rows(points, ("tt",), lambda p: {"label": p.name, "loss": p.name}, study.stability_figures)
    assert rows[0]["error"] == "no figure sp.s22_max_db at tt"
    assert rows[1]["error"] == "StudyError: the netlist build failed"


def stability_row(label, corner, mu, nf, s21):
    return {"label": label, "loss": label, "corner": corner, "mu 0.1GHz": mu, "mu_min": mu, "at GHz": 0.1,
            "mu' 0.1GHz": 1.0, "NF dB": nf, "S21 dB": s21, "S11 dB": -20.0, "S22 dB": -12.0}


def costed(entries, corners=("tt", "ss_hot")):
    rows = []
    for label, mu, nf_rise, s21_drop in entries:
        for corner in corners:
            rows.append(stability_row(label, corner, mu[corner] if isinstance(mu, dict) else mu,
                                      3.0 + (nf_rise if corner == "ss_hot" else 0), 16.0 - s21_drop))
    return study.with_costs(rows)


def test_costs_against_the_unloaded_block():
    rows = costed([("none", 1.0001, 0, 0), ("rfout_1800", 1.06, 0.004, 0.15)])
    loss = [row for row in rows if row["label"] == "rfout_1800"]
    assert [row["dNF dB"] for row in loss] == pytest.approx([0, 0.004])
    assert [row["dS21 dB"] for row in loss] == pytest.approx([-0.15, -0.15])
    assert "no none row at tt" in study.with_costs(rows[2:3])[0]["error"]


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_takes_the_least_s21_drop_that_meets_both(reverse):
    entries = [("none", 1.0001, 0, 0), ("rfout_2000", {"tt": 1.051, "ss_hot": 1.049}, 0.003, 0.13),
               ("rfout_1800", 1.056, 0.004, 0.15), ("rfout_1000", 1.1, 0.006, 0.26),
               ("rfin_2000", 1.2, 0.08, 0.1)]
    rows = costed(entries[::-1] if reverse else entries)
    assert study.cheapest(rows, ("tt", "ss_hot")) == ("rfout_1800", True, pytest.approx(1.056))


@pytest.mark.parametrize("reverse", [False, True])
def test_cheapest_with_none_meeting_gives_the_highest_least_mu_within_the_nf_rise(reverse):
    entries = [("none", 1.0001, 0, 0), ("rfout_5000", 1.02, 0.001, 0.05), ("rfout_2000", 1.04, 0.003, 0.13),
               ("rfin_2000", 1.2, 0.021, 0.1)]
    rows = costed(entries[::-1] if reverse else entries)
    assert study.cheapest(rows, ("tt", "ss_hot")) == ("rfout_2000", False, pytest.approx(1.04))


def test_cheapest_skips_a_candidate_with_an_error_row():
    rows = costed([("none", 1.0001, 0, 0), ("rfout_1800", 1.056, 0.004, 0.15), ("rfout_1000", 1.1, 0.006, 0.26)])
    rows[3] = dict(rows[3], error="StudyError: signoff sim printed no figures of sp at ss_hot")
    assert study.cheapest(rows, ("tt", "ss_hot"))[0] == "rfout_1000"
    loaded = [row for row in costed([("none", 1.0001, 0, 0), ("rfin_2000", 1.2, 0.08, 0.1)]) if row["label"] != "none"]
    with pytest.raises(study.StudyError, match="no candidate keeps NF at ss_hot within 0.02 dB"):
        study.cheapest(loaded, ("tt", "ss_hot"))


# the printed table

def test_table_prints_an_error_row_across():
    columns = (("case", "{}"), ("corner", "{}"), ("NF dB", "{:.2f}"), ("S21 dB", "{:.2f}"))
    rows = [{"case": "series, as sized", "corner": "tt", "NF dB": 2.9184, "S21 dB": 15.921},
            {"case": "series, twice", "corner": "ss_hot", "error": "StudyError: the netlist build failed"}]
    lines = study.table(rows, columns).splitlines()
    assert lines[0].split() == ["case", "corner", "NF", "dB", "S21", "dB"]
    assert lines[1].split() == ["series,", "as", "sized", "tt", "2.92", "15.92"]
    assert lines[2].endswith("failed: StudyError: the netlist build failed")
    assert lines[2].index("ss_hot") == lines[1].index("tt") == lines[0].index("corner")
    assert lines[2].index("failed") == lines[0].index("NF dB")


def test_table_with_a_figure_missing_from_a_row_fails():
    with pytest.raises(KeyError):
        study.table([{"case": "x", "corner": "tt"}], (("case", "{}"), ("corner", "{}"), ("NF dB", "{:.2f}")))


def test_a_la_row_prints_every_column():
    figures = {"sp.s11_max_db": -16.25, "sp.mu_low": 1.00004, "sp.mu_min": 1.00004, "sp.mu_min_ghz": 0.1,
               "sp.mu_high_min": 1.2345, "sp.mu_high_ghz": 2.44, "midpoint.mid_swing_mv": 246.2,
               "midpoint.mid_swing_ac_mv": 254.2, "midpoint.mid_z_re_ohm": 125.8, "midpoint.mid_z_im_ohm": -70.5,
               "noise.nf_max_db": 2.669, "sp.s21_db": 16.79}
    head = {"case": "series, as sized", "La nH": 4.94, "spiral": "w 14 um, s 2.1 um, d 231.74 um, 3 turns"}
    rows = study.corner_rows([point("la", {"tt": figures})], ("tt",), lambda p: head, study.la_figures)
    line = study.table(rows, study.LA_COLUMNS).splitlines()[1]
    assert "1.00004 @ 0.1" in line and "1.2345 @ 2.44" in line and "125.8-70.5j" in line


def test_remove_instance_drops_its_table_and_comment(tmp_path):
    text = study.DESCRIPTION.read_text()
    removed = study.remove_instance(text, "RLOUT")
    names = [item.name for item in read_back(tmp_path, removed).instances]
    assert "RLOUT" not in names and "CO" in names and "RB1" in names
    assert len(text.splitlines()) - len(removed.splitlines()) == 8
    with pytest.raises(study.StudyError):
        study.remove_instance(removed, "RLOUT")


def test_an_instance_added_after_a_removed_one_takes_a_free_slot(tmp_path):
    text = study.remove_instance(study.DESCRIPTION.read_text(), "RLOUT")
    added = study.add_instance(text, "test loss", "RLOUT", "resistor", study.rppd_parameters(1500.0),
                               {"PLUS": "RFOUT", "MINUS": "VSS", "B": "VSS"})
    slots = [tuple(item["slot"]) for item in tomllib.loads(added)["instance"]]
    assert len(slots) == len(set(slots))
    read_back(tmp_path, added)
