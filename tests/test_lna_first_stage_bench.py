import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from rfcells import rf
from test_lna_bench import Plot, signoff_like
from test_rf import synthetic_two_tone

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lna_first_stage"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("lna_first_stage_bench", ROOT / "benches" / "lna_first_stage_bench.py")
stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage)


# template filling

IIP3_VALUES = {"AMPLITUDES": "0.0112468265", "STEP": "2e-12", "STOP": "3.00002e-07", "START": "1.9998e-07"}


@pytest.mark.parametrize("name, values", [("sp", {}), ("noise", {"DTEMP": "-68.15"}), ("iip3", IIP3_VALUES)])
def test_every_template_fills_completely(tmp_path, name, values):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "divider.spice").read_text())
    setup = stage.lna.Settings(tmp_path / "header.spice", netlist, tmp_path, 1.2, 27)
    text = stage.fill(name, setup, **values)
    assert text.splitlines()[0].startswith("* LNA first stage")
    assert "xdut RFIN OUT VB VDD VSS lna_first_stage" in text
    assert "Ibias 0 VB dc 4e-05" in text
    assert re.search(r"^Lsup SUPPLY FEED 1n$", text, re.MULTILINE)
    # only ngspice's own loop variable keeps a dollar sign
    assert set(re.findall(r"\$\w+", text)) <= {"$amplitude"}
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


# the intercept at one level

WINDOW = (200e-9, 300e-9)


def test_intercepts_of_synthetic_tones_with_either_side_worse():
    time, signal = synthetic_two_tone(-35, -7.0, -9.0)
    figures = stage.iip3_figures(time, signal, -35, WINDOW)
    assert figures["iip3_lower_dbm"] == pytest.approx(-7.0, abs=1e-3)
    assert figures["iip3_upper_dbm"] == pytest.approx(-9.0, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(-9.0, abs=1e-3)

    time, signal = synthetic_two_tone(-35, -9.0, -7.0)
    figures = stage.iip3_figures(time, signal, -35, WINDOW)
    assert figures["iip3_lower_dbm"] == pytest.approx(-9.0, abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(-9.0, abs=1e-3)


def test_an_im3_product_just_above_its_tone_fails():
    # an intercept 0.1 dB under the level puts the product 0.2 dB over the tone, 0.1 dB above puts it 0.2 dB under
    time, signal = synthetic_two_tone(-35, -34.9, -10.0)
    assert stage.iip3_figures(time, signal, -35, WINDOW)["iip3_dbm"] == pytest.approx(-34.9, abs=1e-3)
    time, signal = synthetic_two_tone(-35, -35.1, -10.0)
    with pytest.raises(rf.FigureError, match="IM3 product at 2.41 GHz"):
        stage.iip3_figures(time, signal, -35, WINDOW)


def test_a_flat_output_or_a_window_outside_the_run_fails():
    time, signal = synthetic_two_tone(-35, -7.0, -9.0)
    with pytest.raises(rf.FigureError, match="no tone"):
        stage.iip3_figures(time, np.zeros_like(signal), -35, WINDOW)
    with pytest.raises(rf.FigureError, match="not inside the run"):
        stage.iip3_figures(time, signal, -35, (150e-9, 250e-9))
    with pytest.raises(rf.FigureError, match="not a whole number"):
        stage.iip3_figures(time, signal, -35, (200e-9, 290.1e-9))


def test_an_iip3_form_of_two_levels_or_a_broken_window_fails(tmp_path):
    setup = stage.lna.Settings(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 27)
    with pytest.raises(stage.BenchError, match="one level, not 2"):
        stage.iip3_bench(setup, stage.lna.Form((-40, -35), 2e-12, 300e-9, (WINDOW,)))
    with pytest.raises(stage.BenchError, match="whole periods of 10 MHz"):
        stage.iip3_bench(setup, stage.lna.Form((-35,), 2e-12, 300e-9, ((250e-9, 300e-9),)))


# the cubic of cubic.spice at -35 dBm, where v^2 = 100 P with a matched input: the product is (3/4)(362) v^3 and
# the fundamental 5 v less (9/4)(362) v^3, so the intercept at one level reads half the fundamental's loss low
CUBIC_SQUARE = 100 * 1e-3 * 10 ** (-35 / 10)
CUBIC_IIP3 = (10 * math.log10(4 / 3 * 5 / 362 / 100 / 1e-3)
              + 10 * math.log10(1 - 9 / 4 * 362 / 5 * CUBIC_SQUARE))


def test_iip3_bench_on_a_cubic_by_hand(tmp_path, kit_root):
    figures = stage.iip3_bench(signoff_like(tmp_path, kit_root, CASES / "cubic.spice"))
    assert figures["iip3_dbm"] == pytest.approx(CUBIC_IIP3, abs=0.02)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=0.01)


def test_a_garbled_or_doubled_transient_fails(tmp_path, kit_root, monkeypatch):
    setup = signoff_like(tmp_path, kit_root, CASES / "cubic.spice")
    form = stage.lna.Form((-35,), 5e-12, 100e-9, ((0.0, 100e-9),))
    time, signal = synthetic_two_tone(-35, -7.0, -9.0)
    time = time - 200e-9

    def returning(*plots):
        raw = type("Raw", (), {"plots": list(plots), "get_nr_plots": lambda self: len(self.plots)})()
        return lambda deck, setup, name, raws: [raw]

    monkeypatch.setattr(stage.lna, "simulate", returning(Plot(time=time, **{"v(rfout)": signal})))
    with pytest.raises(stage.BenchError, match="no vector v\\(out\\)"):
        stage.iip3_bench(setup, form)
    monkeypatch.setattr(stage.lna, "simulate", returning(*[Plot(time=time, **{"v(out)": signal})] * 2))
    with pytest.raises(stage.BenchError, match="2 runs for one level"):
        stage.iip3_bench(setup, form)
    monkeypatch.setattr(stage.lna, "simulate", returning(Plot(time=time, **{"v(out)": signal})))
    assert stage.iip3_bench(setup, form)["iip3_dbm"] == pytest.approx(-9.0, abs=1e-3)


def test_short_on_another_bench_fails(monkeypatch, capsys):
    assert stage.main(["noise", "--short"]) == 1
    assert "--short applies to iip3 alone" in capsys.readouterr().err


def test_both_iip3_forms_read_whole_periods_after_settling():
    for form in (stage.IIP3, stage.IIP3_SHORT):
        (start, stop), = form.windows
        assert (stop - start) * 10e6 == pytest.approx(1)
        assert start >= 30e-9 and stop == form.stop
