import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from rfcells import rf
from spice import kit_models, model_header

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lna"

spec = importlib.util.spec_from_file_location("lna_bench", ROOT / "benches" / "lna_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def signoff_like(tmp_path, kit_root, netlist, temperature=27, vdd=1.2):
    """A run folder with a header and netlist of the kind that signoff hands a command bench."""
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(model_header(kit_models(kit_root), "tt", temperature, vdd=vdd)
                      + f'.include "{ROOT / "models" / "inductor2.lib"}"\n')
    cells = folder / "cells.spice"
    shutil.copy(netlist, cells)
    return bench.Settings(header, cells, folder, vdd, temperature)


def fake_settings(tmp_path):
    return bench.Settings(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2, 27)


# template filling

BENCH_VALUES = {"noise": {"DTEMP": "-68.15"},
                "p1db": {"AMPLITUDES": "0.01 0.02", "STEP": "5e-12", "STOP": "1.2e-07", "START": "9.9e-08"},
                "iip3": {"AMPLITUDES": "0.01 0.02", "STEP": "2e-12", "STOP": "3e-07", "START": "1.99e-07"},
                "midpoint": {"NET": "D1", "AMPLITUDE": "0.0632", "STEP": "5e-12", "STOP": "3.8e-08",
                             "START": "2.995e-08"}}


@pytest.mark.parametrize("name", bench.BENCHES)
def test_every_template_fills_completely(tmp_path, name):
    setup = fake_settings(tmp_path)
    text = bench.fill(name, setup, coupling="K1 L1 L2 0.05", **BENCH_VALUES.get(name, {}))
    assert text.splitlines()[0].startswith("* LNA ")
    assert f'.include "{setup.header}"' in text
    assert f'.include "{setup.netlist}"' in text
    assert "K1 L1 L2 0.05" in text
    assert "xdut RFIN RFOUT VDD VSS lna" in text
    assert re.search(r"^Vsup \S+ 0 dc 1\.2\b", text, re.MULTILINE)
    # only ngspice's own loop variable keeps a dollar sign
    assert set(re.findall(r"\$\w+", text)) <= {"$amplitude"}


def test_schematic_coupling_is_empty(tmp_path):
    text = bench.fill("op", fake_settings(tmp_path))
    assert "$COUPLING" not in text and "\nK" not in text


def test_a_template_value_left_out_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="placeholder"):
        bench.fill("noise", fake_settings(tmp_path))


def test_the_kit_folder_comes_from_the_header(kit_root):
    header = model_header(kit_models(kit_root), "tt", 27)
    lines = bench.spiceinit(header).splitlines()
    assert lines[0] == "set num_threads=1"
    assert f"osdi {kit_root / 'libs.tech' / 'ngspice' / 'osdi' / 'psp103.osdi'}" in lines
    with pytest.raises(bench.BenchError, match="cornerMOSlv"):
        bench.spiceinit(".temp 27\n")


def test_settings_need_every_variable(tmp_path):
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.settings({"SIGNOFF_NETLIST": "x", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_TEMP": "27"})


# spirals and branch targets

NETLIST = """\
* two cells
.subckt other A B
XL9 S1 VSS VSS inductor2 w=10u s=2.1u d=120u nr_r=2
.ends other
.subckt lna RFIN RFOUT VDD VSS
XLS_L1 S1 VSS VSS inductor2 w=10u s=2.1u d=120u nr_r=2
XLD2_L1 VDD D3
+ VSS inductor2 w=12u s=2.1u d=178u nr_r=5
XLA D1 X VSS inductor2 w=14u s=2.1u d=232u nr_r=3
XM1 D1 G1 S1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
.ends
"""


def test_spiral_found_by_its_nets_in_either_order():
    assert bench.spiral_instance(NETLIST, ("S1", "VSS")) == ("XLS_L1", False)
    assert bench.spiral_instance(NETLIST, ("VSS", "S1")) == ("XLS_L1", True)
    assert bench.spiral_instance(NETLIST, ("VDD", "D3")) == ("XLD2_L1", False)
    assert bench.spiral_instance(NETLIST, ("D3", "VDD")) == ("XLD2_L1", True)
    assert bench.spiral_instance(NETLIST.lower(), ("S1", "VSS")) == ("xls_l1", False)


def test_no_spiral_on_a_branch_fails():
    with pytest.raises(bench.BenchError, match="0 inductor2"):
        bench.spiral_instance(NETLIST, ("G1", "VSS"))


def test_two_spirals_on_a_branch_fail():
    doubled = NETLIST.replace("XLA D1 X", "XLS_L2 VSS S1")
    with pytest.raises(bench.BenchError, match="2 inductor2"):
        bench.spiral_instance(doubled, ("S1", "VSS"))


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(bench.BenchError, match="no subcircuit lna"):
        bench.spiral_instance(NETLIST.replace("lna", "amp"), ("S1", "VSS"))


def test_targets_of_the_stand_in():
    branches = bench.read_targets(CASES / "lna_targets.toml")
    assert [(b.name, b.current_ma, b.spiral) for b in branches] == [("M1", 2.5, ("S1", "VSS")),
                                                                   ("M3", 0.9, ("VDD", "D3"))]


def test_missing_or_garbled_targets_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_targets(tmp_path / "lna_targets.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[branch]]\nname = "M1"\ncurrent_ma = 2.2\n')
    with pytest.raises(bench.BenchError, match="spiral"):
        bench.read_targets(garbled)
    garbled.write_text('[[branch]\nname = "M1"\n')
    with pytest.raises(bench.BenchError):
        bench.read_targets(garbled)


# failing runs and readings

def test_an_ngspice_error_fails(tmp_path, kit_root):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt lna RFIN RFOUT VDD VSS\nX1 RFIN VSS nosuchcell\n.ends lna\n")
    setup = signoff_like(tmp_path, kit_root, broken)
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.startup_bench(setup)


def test_a_missing_vector_fails(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "pad.spice")
    (raw,) = bench.simulate(bench.fill("op", setup), setup, "lna_op", ["op.raw"])
    assert bench.vector(raw, "i(vsup)")[0] == pytest.approx(0, abs=1e-12)
    with pytest.raises(bench.BenchError, match="no vector v\\(nothing\\)"):
        bench.vector(raw, "v(nothing)")


def test_a_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.read_raw(tmp_path / "none.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nPlotname: Transient Analysis\nNo. Variables: two\n")
    with pytest.raises(bench.BenchError, match="no plot"):
        bench.read_raw(garbled)


def test_a_cut_raw_file_fails(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "pad.spice")
    bench.simulate(bench.fill("sp", setup), setup, "lna_sp", ["sp_band.raw", "sp_wide.raw", "ac_band.raw"])
    whole = (setup.folder / "sp_wide.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(whole[:len(whole) - 100])
    with pytest.raises(bench.BenchError, match="not a readable raw file"):
        bench.read_raw(cut)


def test_the_command_fails_and_prints_no_figure_without_the_cell(tmp_path, kit_root, monkeypatch, capsys):
    netlist = tmp_path / "amp.spice"
    netlist.write_text((CASES / "pad.spice").read_text().replace("lna", "amp"))
    setup = signoff_like(tmp_path, kit_root, netlist)
    for name, value in (("HEADER", setup.header), ("NETLIST", setup.netlist), ("DIR", setup.folder),
                        ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert bench.main(["op", "--targets", str(CASES / "lna_targets.toml")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no subcircuit lna" in captured.err


# hand figures through the benches

def test_op_bench_reads_idd_and_branch_currents_by_hand(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "branches.spice")
    figures = bench.op_bench(setup, targets=CASES / "branches_targets.toml")
    # 1.2 V over 1 kohm and 2 kohm, less a few ohm of spiral
    assert figures["idd_ma"] == pytest.approx(1.8, rel=5e-3)
    assert figures["a_ma"] == pytest.approx(1.2, rel=5e-3)
    assert figures["b_ma"] == pytest.approx(0.6, rel=5e-3)
    assert figures["mirror_err_pct"] < 0.5


def test_op_bench_reads_a_branch_listed_against_its_current_as_negative(tmp_path, kit_root):
    targets = tmp_path / "targets.toml"
    targets.write_text((CASES / "branches_targets.toml").read_text().replace('["B", "VSS"]', '["VSS", "B"]'))
    setup = signoff_like(tmp_path, kit_root, CASES / "branches.spice")
    figures = bench.op_bench(setup, targets=targets)
    assert figures["b_ma"] == pytest.approx(-0.6, rel=5e-3)
    assert figures["mirror_err_pct"] == pytest.approx(200, rel=5e-3)


def test_startup_bench_on_resistors_settles_at_the_operating_point(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "branches.spice")
    figures = bench.startup_bench(setup)
    assert figures["idd_op_ma"] == pytest.approx(1.8, rel=5e-3)
    assert figures["idd_err_pct"] < 0.01


class Trace:
    """A raw file's plot of a supply current, for the settling arithmetic."""

    def __init__(self, time, current):
        self.waves = {"time": np.asarray(time), "i(vsup)": -np.asarray(current)}

    def get_trace_names(self):
        return list(self.waves)

    def get_trace(self, index):
        name = list(self.waves)[index]
        return type("Wave", (), {"get_wave": lambda _self: self.waves[name]})()

    def get_wave(self, name):
        return self.waves[name]


def test_a_reference_that_never_starts_reads_100():
    time = np.linspace(0, 30e-6, 3001)
    started = Trace(time, np.clip(time / 10e-6, 0, 1) * 4.4e-3)
    stuck = Trace(time, np.full_like(time, 1e-9))
    error = rf.startup_error_pct((bench.settled_current(started), bench.settled_current(stuck)), 4.4e-3)
    assert error == pytest.approx(100, abs=1e-4)
    assert error > 5


def test_sp_bench_on_a_resistive_pad_by_hand(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "pad.spice")
    figures = bench.sp_bench(setup)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(7.5 / 107.5), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10((10 + 7000 / 170 - 50) / (10 + 7000 / 170 + 50)),
                                                  abs=0.05)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2 * 37.5 / 107.5 * 50 / 60), abs=0.01)
    assert figures["s12_max_db"] == pytest.approx(figures["s21_db"], abs=0.01)
    assert figures["ac_delta_db"] < 0.01
    assert figures["mu_min"] > 1


def test_noise_bench_at_85_c_by_hand(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "shunt_noise.spice", temperature=85)
    figures = bench.noise_bench(setup)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1 + 358.15 / 290 * 50 / 200), abs=1e-3)
    assert figures["nf_delta_db"] < 1e-3


def test_transient_gain_of_the_pad_matches_its_s21(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "pad.spice")
    window = (bench.SETTLE_S, bench.SETTLE_S + bench.P1DB_WINDOW_S)
    form = bench.Form((-30,), 5e-12, window[1], (window,))
    ((time, signal),) = bench.transient_runs("p1db", setup, form, window[0])
    gain = rf.dbm(rf.tone_amplitude(time, signal, bench.P1DB_HZ, *window)) - (-30)
    assert gain == pytest.approx(20 * math.log10(2 * 37.5 / 107.5 * 50 / 60), abs=0.01)


def test_p1db_bench_on_a_pad_never_compresses_and_fails(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "pad.spice")
    with pytest.raises(rf.FigureError, match="never falls 1 dB"):
        bench.p1db_bench(setup)


# the cubic of cubic.spice: 1 dB compression where (3/4)(362/5) v^2 = 1 - 10^(-1/20), and the intercept where
# v^2 = (4/3)(5/362), each at P = v^2 / 100 W with a matched input
CUBIC_P1DB = 10 * math.log10((1 - 10 ** (-1 / 20)) * 4 / 3 * 5 / 362 / 100 / 1e-3)
CUBIC_IIP3 = 10 * math.log10(4 / 3 * 5 / 362 / 100 / 1e-3)


def test_p1db_bench_on_a_cubic_by_hand(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "cubic.spice")
    figures = bench.p1db_bench(setup)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["p1db_in_dbm"] == pytest.approx(CUBIC_P1DB, abs=0.05)


def test_iip3_bench_on_a_cubic_by_hand(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "cubic.spice")
    figures = bench.iip3_bench(setup)
    # at -40 dBm a tone's fundamental loses (9/4)(362/5)(1e-5) of itself to the cubic, 0.007 dB of the intercept
    assert figures["iip3_dbm"] == pytest.approx(CUBIC_IIP3 - 0.007, abs=0.02)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.02)


# the midpoint of midpoint.spice: from the source, 100 ohm into D1 with 50 ohm, 1 pF and 10 nH to VSS

MIDPOINT_OMEGA = 2 * math.pi * 2.44e9
MIDPOINT_SHUNT = 1 / (1 / 50 + 1j * MIDPOINT_OMEGA * 1e-12 + 1 / (1j * MIDPOINT_OMEGA * 10e-9))


@pytest.fixture
def midpoint_run(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "midpoint.spice")
    return setup, bench.midpoint_bench(setup)


def test_midpoint_swing_by_hand(midpoint_run):
    _, figures = midpoint_run
    swing = rf.source_amplitude(-20) * abs(MIDPOINT_SHUNT / (MIDPOINT_SHUNT + 100))
    assert figures["mid_swing_ac_mv"] == pytest.approx(1e3 * swing, rel=1e-4)
    assert figures["mid_swing_mv"] == pytest.approx(1e3 * swing, rel=5e-3)


def test_midpoint_impedance_by_hand(midpoint_run):
    _, figures = midpoint_run
    # The source's own 100 ohm path is in parallel once the source is off. Left on, it would add 0.07 %.
    impedance = 1 / (1 / MIDPOINT_SHUNT + 1 / 100)
    assert figures["mid_z_re_ohm"] == pytest.approx(impedance.real, rel=1e-4)
    assert figures["mid_z_im_ohm"] == pytest.approx(impedance.imag, rel=1e-4)
    assert figures["mid_z_im_ohm"] < 0


def test_midpoint_of_a_net_that_nothing_joins_fails(tmp_path, kit_root):
    setup = signoff_like(tmp_path, kit_root, CASES / "midpoint.spice")
    with pytest.raises(bench.BenchError, match="joins the net D9"):
        bench.midpoint_bench(setup, net="D9")
    with pytest.raises(bench.BenchError, match="RFIN is a port of lna"):
        bench.midpoint_bench(setup, net="RFIN")


def test_ports_of_a_subcircuit_with_a_continued_line():
    netlist = ".subckt lna RFIN RFOUT\n+ VDD VSS w=1\nR1 RFIN D1 50\n.ends\n"
    assert bench.cell_ports(netlist) == ["RFIN", "RFOUT", "VDD", "VSS"]
    with pytest.raises(bench.BenchError, match="no subcircuit lna"):
        bench.cell_ports(netlist.replace("lna", "amp"))


def test_midpoint_garbled_or_cut_raw_fails(midpoint_run):
    setup, _ = midpoint_run
    whole = (setup.folder / "midpoint_tran.raw").read_bytes()
    cut = setup.folder / "cut.raw"
    cut.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(bench.BenchError, match="not a readable raw file"):
        bench.read_raw(cut)


class Plot:
    """A raw file's plot of named vectors, the first of them its sweep."""

    def __init__(self, **waves):
        self.waves = {name: np.asarray(values) for name, values in waves.items()}

    def get_trace_names(self):
        return list(self.waves)

    def get_trace(self, index):
        wave = self.waves[list(self.waves)[index]]
        return type("Wave", (), {"get_wave": lambda _self: wave})()

    def get_wave(self, name):
        return self.waves[name]


def midpoint_plots(frequency=(2.44e9,), net="xdut.D1"):
    time = np.linspace(0, 20e-9, 20001)
    swing = Plot(frequency=np.array(frequency), **{f"v({net})": np.full(len(frequency), 0.1 + 0j)})
    transient = Plot(time=time, **{f"v({net})": 0.1 * np.sin(2 * np.pi * 2.44e9 * time)})
    impedance = Plot(frequency=np.array(frequency), **{f"v({net})": np.full(len(frequency), 30 - 9j)})
    return swing, transient, impedance


def test_midpoint_figures_from_plots():
    window = (0, 20 / bench.P1DB_HZ)
    figures = bench.midpoint_figures(*midpoint_plots(), "D1", window)
    assert figures == pytest.approx({"mid_swing_mv": 100, "mid_swing_ac_mv": 100, "mid_z_re_ohm": 30,
                                     "mid_z_im_ohm": -9}, rel=1e-3)


def test_midpoint_plots_of_another_net_or_sweep_fail():
    window = (0, 20 / bench.P1DB_HZ)
    with pytest.raises(bench.BenchError, match="no vector v\\(xdut.D1\\)"):
        bench.midpoint_figures(*midpoint_plots(net="xdut.D2"), "D1", window)
    with pytest.raises(bench.BenchError, match="not at 2.44e\\+09 Hz alone"):
        bench.midpoint_figures(*midpoint_plots(frequency=(2.4e9, 2.44e9)), "D1", window)
    with pytest.raises(bench.BenchError, match="not at 2.44e\\+09 Hz alone"):
        bench.midpoint_figures(*midpoint_plots(frequency=(2.45e9,)), "D1", window)
