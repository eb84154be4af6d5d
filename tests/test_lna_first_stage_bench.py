import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from rfcells import rf
from test_lna_bench import Plot, signoff_like

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lna_first_stage"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("lna_first_stage_bench", ROOT / "benches" / "lna_first_stage_bench.py")
stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage)


# template filling

@pytest.mark.parametrize("name, values", [("sp", {}), ("noise", {"DTEMP": "-68.15"})])
def test_both_templates_fill_completely(tmp_path, name, values):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "divider.spice").read_text())
    setup = stage.lna.Settings(tmp_path / "header.spice", netlist, tmp_path, 1.2, 27)
    text = stage.fill(name, setup, **values)
    assert text.splitlines()[0].startswith("* LNA first stage")
    assert "xdut RFIN OUT VB VDD VSS lna_first_stage" in text
    assert "Ibias 0 VB dc 4e-05" in text
    assert re.search(r"^Lsup SUPPLY FEED 1n$", text, re.MULTILINE)
    assert "$" not in text
    assert "\nK" not in text


# the figures from the .ac run

BAND = [2.39e9, 2.4e9, 2.44e9, 2.4835e9]


def ac_plot(s11_db, gain=2.0):
    """An .ac plot whose S11 has the given magnitudes in dB, with a 1 V source and v(OUT) at half the gain."""
    s11 = 10 ** (np.asarray(s11_db) / 20)
    return Plot(frequency=np.array(BAND), **{"v(rfin)": (s11 + 1) / 2, "v(out)": np.full(len(BAND), gain / 2),
                                            "v(source)": np.ones(len(BAND))})


def test_worst_s11_in_the_band_in_either_order():
    # the first point lies below the band, so its -3 dB is not the worst
    assert stage.sp_figures(ac_plot([-3, -12, -15, -20]))["s11_max_db"] == pytest.approx(-12)
    assert stage.sp_figures(ac_plot([-3, -20, -15, -12]))["s11_max_db"] == pytest.approx(-12)


def test_gain_at_the_centre():
    assert stage.sp_figures(ac_plot([-20] * 4, gain=3.0))["gain_db"] == pytest.approx(20 * math.log10(3))


def test_a_plot_without_the_output_or_the_centre_fails():
    plot = ac_plot([-20] * 4)
    del plot.waves["v(out)"]
    with pytest.raises(stage.BenchError, match="no vector v\\(out\\)"):
        stage.sp_figures(plot)
    plot = ac_plot([-20] * 4)
    plot.waves["frequency"] = np.array([2.39e9, 2.4e9, 2.45e9, 2.4835e9])
    with pytest.raises(rf.FigureError, match="no point at 2.44 GHz"):
        stage.sp_figures(plot)


# hand figures through ngspice

def test_sp_bench_on_a_divider_by_hand(tmp_path, kit_root):
    figures = stage.sp_bench(signoff_like(tmp_path, kit_root, CASES / "divider.spice"))
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(150 / 250), abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2 * 100 / 250), abs=1e-3)


def test_noise_bench_at_85_c_by_hand(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "shunt_noise.spice", temperature=85)
    figures = stage.noise_bench(setup)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1 + 358.15 / 290 * 50 / 200), abs=1e-3)


def test_a_netlist_without_the_cell_fails(tmp_path, kit_root):
    netlist = tmp_path / "amp.spice"
    netlist.write_text((CASES / "divider.spice").read_text().replace("lna_first_stage", "amp"))
    with pytest.raises(stage.BenchError, match="no subcircuit lna_first_stage"):
        stage.sp_bench(signoff_like(tmp_path, kit_root, netlist))


def broken(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt lna_first_stage RFIN OUT VB VDD VSS\nX1 RFIN VSS nosuchcell\n.ends\n")
    return netlist


def test_an_ngspice_error_fails(tmp_path, kit_root):
    with pytest.raises(stage.BenchError, match="ngspice failed"):
        stage.sp_bench(signoff_like(tmp_path, kit_root, broken(tmp_path)))


def test_a_garbled_raw_file_fails(tmp_path, kit_root, monkeypatch):
    setup = signoff_like(tmp_path, kit_root, CASES / "divider.spice")
    simulate = stage.lna.simulate

    def garbling(deck, setup, name, raws):
        simulate(deck, setup, name, raws)
        (setup.folder / raws[0]).write_text("Title: x\nPlotname: AC Analysis\nNo. Variables: two\n")
        return [stage.lna.read_raw(setup.folder / raw) for raw in raws]

    monkeypatch.setattr(stage.lna, "simulate", garbling)
    with pytest.raises(stage.BenchError, match="no plot"):
        stage.sp_bench(setup)


def test_the_command_fails_and_prints_no_figure(tmp_path, kit_root, monkeypatch, capsys):
    setup = signoff_like(tmp_path, kit_root, broken(tmp_path))
    for name, value in (("HEADER", setup.header), ("NETLIST", setup.netlist), ("DIR", setup.folder),
                        ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert stage.main(["noise"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ngspice failed" in captured.err


# coupling lines

EXTRACTED = (CASES / "extracted.spice").read_text()


def test_a_schematic_takes_no_coupling(tmp_path):
    schematic = EXTRACTED.replace(" shunt=0", "")
    assert stage.lna.coupling_lines(schematic, tmp_path / "none.toml", stage.CELL) == ""


def test_coupling_lines_of_an_extraction_with_a_reversed_spiral():
    lines = stage.lna.coupling_lines(EXTRACTED, CASES / "coupling.toml", stage.CELL).splitlines()
    assert lines == ["Kcoupling1 L.xdut.XLG_L1.L1 L.xdut.XLS_L1.L1 0.02",
                     "Kcoupling2 L.xdut.XLG_L1.L1 L.xdut.XLA_L1.L1 -0.03",
                     "Kcoupling3 L.xdut.XLS_L1.L1 L.xdut.XLA_L1.L1 0.01"]


def test_an_extraction_without_its_coupling_file_fails(tmp_path):
    with pytest.raises(stage.BenchError, match="is missing"):
        stage.lna.coupling_lines(EXTRACTED, tmp_path / "none.toml", stage.CELL)


def test_a_garbled_short_or_strong_coupling_file_fails(tmp_path):
    whole = (CASES / "coupling.toml").read_text()
    path = tmp_path / "coupling.toml"
    path.write_text(whole.replace("k = 0.02", "k = 'weak'"))
    with pytest.raises(stage.BenchError, match="not a list of \\[\\[pair\\]\\]"):
        stage.lna.coupling_lines(EXTRACTED, path, stage.CELL)
    path.write_text(whole[:whole.rindex("[[pair]]")])
    with pytest.raises(stage.BenchError, match="couples 2 pairs"):
        stage.lna.coupling_lines(EXTRACTED, path, stage.CELL)
    path.write_text(whole.replace("k = 0.03", "k = 1.0"))
    with pytest.raises(stage.BenchError, match="k = -1"):
        stage.lna.coupling_lines(EXTRACTED, path, stage.CELL)


def test_spirals_half_extracted_fail():
    mixed = EXTRACTED.replace("nr_r=5 shunt=0", "nr_r=5")
    with pytest.raises(stage.BenchError, match="mixes"):
        stage.lna.coupling_lines(mixed, CASES / "coupling.toml", stage.CELL)
