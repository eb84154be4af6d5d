import tomllib
from dataclasses import replace

import pytest

from conftest import ROOT
from rfcells import kit as kits
from rfcells.sizing import lna, retune
from rfcells.spiral.process import Process

STAGE = f".subckt {retune.CELL} {retune.PORTS}"
SPIRALS = """XLG_L1 IN1 G1 LG_L1_sub inductor2 w=12u s=2.1u d=182.46u nr_r=5 shunt=0
CLG_L1_p IN1 LG_L1_sub 1.0e-14
CLG_L1_m G1 LG_L1_sub 1.0e-14
RLG_L1_sub LG_L1_sub VSS 5.0e+02
CLG_L1_sub LG_L1_sub VSS 2.0e-14
XLS_L1 S1 VSS LS_L1_sub inductor2 w=24u s=2.1u d=236.7u nr_r=2 shunt=0
CLS_L1_p S1 LS_L1_sub 1.0e-14
CLS_L1_m VSS LS_L1_sub 1.0e-14
RLS_L1_sub LS_L1_sub VSS 5.0e+02
CLS_L1_sub LS_L1_sub VSS 2.0e-14"""


def netlist(cex="", wiring="", spirals=SPIRALS):
    cex = cex or "\n".join(f"X{k} G1.t{k} S1.t{k} cap_cmim l=4.95u w=4.95u" for k in range(4))
    return f"{STAGE}\n{cex}\n{wiring}\n{spirals}\n.ends {retune.CELL}\n"


@pytest.fixture(scope="module")
def process():
    return Process.of(kits.load(lna.KIT))


# reading the extracted netlist

def test_spirals_and_cex_are_read_from_the_extracted_lines():
    text = netlist()
    assert retune.spiral_of(text, "LG_L1") == lna.Spiral(12.0, 2.1, 182.46, 5)
    assert retune.spiral_of(text, "LS_L1") == lna.Spiral(24.0, 2.1, 236.7, 2)
    capacitance, units = retune.cex_of(text)
    assert units == 4 and capacitance == pytest.approx(lna.mim_capacitance(4.95, 4))


@pytest.mark.parametrize("order", [("G1.t3", "S1.t9"), ("S1.t9", "G1.t3")])
def test_wiring_beside_cex_is_summed_in_either_order(order):
    first, second = order
    wiring = f"C1 {first} {second} 30f\nC2 G1.t1 S1.t2 1.5e-14\nC3 G1.t1 G1.t2 9f\nC4 G1.t1 VSS 7f"
    assert retune.wiring_capacitance(netlist(wiring=wiring), "G1", "S1") == pytest.approx(45e-15)


def test_a_garbled_capacitor_value_fails():
    with pytest.raises(retune.RetuneError, match="can't read"):
        retune.wiring_capacitance(netlist(wiring="C1 G1 S1 lots"), "G1", "S1")


@pytest.mark.parametrize("spirals, message", [
    (SPIRALS.replace("XLG_L1", "XLX_L1"), "0 lines of spiral LG_L1"),
    (SPIRALS + "\nXLG_L1 IN1 G1 LG_L1_sub inductor2 w=12u s=2.1u d=182.46u nr_r=5 shunt=0", "2 lines"),
    (SPIRALS.replace("d=182.46u ", ""), "no w, s, d and nr_r"),
])
def test_a_missing_or_garbled_spiral_fails(spirals, message):
    with pytest.raises(retune.RetuneError, match=message):
        retune.spiral_of(netlist(spirals=spirals), "LG_L1")


@pytest.mark.parametrize("cex, message", [
    ("X1 G1 VSS cap_cmim l=4.95u w=4.95u", "no MIM unit between G1 and S1"),
    ("X1 G1 S1 cap_cmim l=4.95u w=4.95u\nX2 S1 G1 cap_cmim l=5u w=5u", "not all one size"),
    ("X1 G1 S1 cap_cmim l=4.95u w=5u", "not square"),
])
def test_cex_of_unequal_or_missing_units_fails(cex, message):
    with pytest.raises(retune.RetuneError, match=message):
        retune.cex_of(netlist(cex=cex))


def test_substitution_writes_the_new_spirals_with_their_branches_and_the_new_cex(process):
    spirals = {"lg": lna.Spiral(12.0, 2.1, 170.0, 5), "ls": lna.Spiral(19.0, 2.1, 205.49, 2)}
    text = retune.substituted(netlist(), spirals, 4.13, process)
    assert "XLG_L1 IN1 G1 LG_L1_sub inductor2 w=12u s=2.1u d=170u nr_r=5 shunt=0" in text
    assert "XLS_L1 S1 VSS LS_L1_sub inductor2 w=19u s=2.1u d=205.49u nr_r=2 shunt=0" in text
    assert "d=182.46u" not in text and "1.0e-14" not in text
    assert text.count("RLG_L1_sub LG_L1_sub VSS") == 1
    assert text.count("cap_cmim l=4.13u w=4.13u") == 4


# the impedance against a hand value

def test_input_impedance_of_a_known_stage_against_the_hand_value(tmp_path):
    stage = f"{STAGE}\nR1 RFIN X 30\nL1 X VSS 2n\n.ends {retune.CELL}\n"
    z = retune.impedance(lna.Runner(tmp_path), stage, lna.Choices())
    assert z.real == pytest.approx(30.0, rel=1e-3)
    assert z.imag == pytest.approx(lna.OMEGA * 2e-9, rel=1e-3)


# the retune's steps, on a made-up linear input

def linear_input(monkeypatch, process, real=(12.0, -5.6), imag=(8.4, -30.0)):
    """Zin moves with Lg and Ls in nH as the extracted first stage moved in one run of the study."""
    def impedance(runner, text, choices):
        lg = lna.effective(retune.spiral_of(text, "LG_L1"), process) * 1e9
        ls = lna.effective(retune.spiral_of(text, "LS_L1"), process) * 1e9
        return complex(54.1 + real[0] * (lg - 11.78) + real[1] * (ls - 2.13),
                       -5.4 + imag[0] * (lg - 11.78) + imag[1] * (ls - 2.13))
    monkeypatch.setattr(retune, "impedance", impedance)


NO_FLOOR = replace(lna.Choices(), least_cex=0.0)


def test_retune_reaches_50_ohm_on_a_linear_input(monkeypatch, process):
    linear_input(monkeypatch, process)
    result = retune.retune(netlist(wiring="C1 G1 S1 45f"), None, NO_FLOOR)
    assert abs(result["last"] - lna.Z0) < lna.MATCH_TOLERANCE
    assert result["after"]["cex"] == pytest.approx(lna.mim_capacitance(4.95, 4) - 45e-15, abs=1e-15)


@pytest.mark.parametrize("wiring, least, drawn", [("20f", 100e-15, 130e-15), ("20f", 140e-15, 140e-15),
                                                  ("60f", 100e-15, 100e-15), ("60f", 80e-15, 90e-15)])
def test_cex_takes_the_larger_of_its_floor_and_cex_less_the_wiring(monkeypatch, process, wiring, least, drawn):
    linear_input(monkeypatch, process)
    choices = replace(lna.Choices(), least_cex=least)
    result = retune.retune(netlist(wiring=f"C1 G1 S1 {wiring}"), None, choices)
    assert result["after"]["cex"] == pytest.approx(drawn, rel=0.01)


def test_retune_with_no_step_fails(monkeypatch, process):
    linear_input(monkeypatch, process, real=(1.0, 1.0), imag=(1.0, 1.0))
    with pytest.raises(retune.RetuneError, match="no step"):
        retune.retune(netlist(), runner=None)


def test_wiring_as_large_as_cex_fails(monkeypatch, process):
    linear_input(monkeypatch, process)
    with pytest.raises(retune.RetuneError, match="as much as Cex"):
        retune.retune(netlist(wiring="C1 G1 S1 1p"), None, NO_FLOOR)


def test_a_netlist_of_another_cell_fails(monkeypatch, process):
    linear_input(monkeypatch, process)
    with pytest.raises(retune.RetuneError, match="no subcircuit"):
        retune.retune(netlist().replace(retune.CELL, "other"), runner=None)


# the file the sizing takes

def test_missing_or_garbled_retune_file_fails(tmp_path):
    with pytest.raises(lna.SizingError, match="no retune file"):
        retune.read(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[after]\nlg = { w = 12 }\n")
    with pytest.raises(lna.SizingError, match="not a retune file"):
        retune.read(garbled)


def test_sizing_refuses_a_missing_retune_file(tmp_path):
    with pytest.raises(lna.SizingError, match="no retune file"):
        lna.size(tmp_path, replace(lna.Choices(), retune="rfcells/sizing/missing.toml"))


def instances(path):
    return {item["name"]: item for item in tomllib.loads(path.read_text())["instance"]}


def test_committed_descriptions_take_the_retuned_input():
    lg, ls, cex = retune.read(ROOT / lna.Choices().retune)
    block = instances(ROOT / "designs" / "lna.toml")
    for name, spiral in (("LG", lg), ("LS", ls)):
        parameters = block[name]["parameters"]
        assert (parameters["w"], parameters["s"], parameters["d"], parameters["nr_r"]) == \
            (spiral.w, spiral.s, spiral.d, spiral.turns)
    assert block["CEX"]["parameters"]["w"] == lna.mim_side(cex, 4)


def test_first_stage_takes_the_block_sizes():
    block = instances(ROOT / "designs" / "lna.toml")
    stage = instances(ROOT / "designs" / "lna_first_stage.toml")
    shared = ["CIN", "LG", "CEX", "LS", "M1", "LA", "M2", "RB1", "CB1"]
    assert {name: stage[name]["parameters"] for name in shared} == \
        {name: block[name]["parameters"] for name in shared}
