import copy
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from rfcells import gate_capacitance
from rfcells import kit as kits
from rfcells.sizing import lna
from rfcells.spice import read_figure
from rfcells.spiral.process import Process

ROOT = Path(__file__).resolve().parents[1]
M1_CURRENT = 2.5e-3
M1_NAMES = [f"XM1_M{k}" for k in range(6)]


def m1_lines(nodes=("d", "g", "s", "b")):
    return lna.rf_lines("M1", nodes, 24, 6, 5.0, 0.13)


@pytest.fixture(scope="module")
def m1(tmp_path_factory):
    runner = lna.Runner(tmp_path_factory.mktemp("m1"))
    return runner, lna.device_alone(runner, m1_lines(), M1_NAMES, M1_CURRENT, 0.6)


def drain_current(runner, vgs):
    deck = f"""* drain current at one gate voltage
{runner.header()}
Vd d 0 0.6
Vg g 0 {vgs}
Vs s 0 0
Vb b 0 0
{chr(10).join(m1_lines())}
.control
op
let id = -i(vd)
echo "id = $&id"
.endc
.end
"""
    return read_figure(runner.printed("current", deck), "id")


def test_gm_against_the_slope_of_two_currents(m1):
    runner, device = m1
    step = 2e-3
    slope = (drain_current(runner, device.vgs + step) - drain_current(runner, device.vgs - step)) / (2 * step)
    assert device.gm == pytest.approx(slope, rel=0.02)


def test_cgs_with_overlap_against_the_card_by_hand(m1):
    _, device = m1
    kit = kits.load(lna.KIT)
    hand = gate_capacitance.kit_hand(kit, 5e-6, 0.13e-6, 4)
    rows = 6
    # The hand figure leaves out the fringe and the depletion of the overlaps, so it reads high in moderate inversion.
    assert 0.5 < device.cgs / (rows * hand.cgs) < 1.0
    assert device.cgd > rows * hand.cgd * 0.5


def test_a_current_out_of_reach_fails(tmp_path):
    runner = lna.Runner(tmp_path)
    with pytest.raises(RuntimeError):
        lna.device_alone(runner, m1_lines(), M1_NAMES, 1.0, 0.6)


def test_hand_input_match_against_an_ac_of_the_first_stage(m1):
    """gm Ls / Ctot = 50 ohm and the series resonance at 2.44 GHz, held against ideal Lg and Ls on M1."""
    runner, device = m1
    cex = lna.Choices().cex
    ctot = device.cgs + cex
    ls = lna.Z0 * ctot / device.gm
    lg = 1 / (lna.OMEGA ** 2 * ctot) - ls
    deck = f"""* input of M1 with ideal Lg and Ls from the hand formulas
{runner.header()}
VD D 0 0.6
VB VB 0 {device.vgs}
RB VB G1 1e6
VIN IN 0 dc 0 ac 1
CBLOCK IN A 1
LG A G1 {lg}
CEX G1 S1 {cex}
LS S1 0 {ls}
{chr(10).join(m1_lines(("D", "G1", "S1", "0")))}
.ac lin 141 1.8g 3.2g
.end
"""
    raw = runner.raw("input", deck)
    frequency = numpy.real(raw.get_trace("frequency").get_wave(0))
    impedance = 1 / -raw.get_trace("i(vin)").get_wave(0)
    resonance = numpy.interp(0, impedance.imag, frequency)
    at_centre = numpy.interp(lna.FREQUENCY, frequency, impedance.real)
    assert resonance == pytest.approx(lna.FREQUENCY, rel=0.15)
    # Cgd to the grounded drain divides the degeneration's real part down, by about a quarter here.
    assert 0.6 < at_centre / lna.Z0 < 1.1


def test_mim_side_gives_the_capacitance():
    side = lna.mim_side(200e-15, 4)
    assert lna.mim_capacitance(side, 4) == pytest.approx(200e-15, rel=0.01)
    assert round(side * 100) == pytest.approx(side * 100)


@pytest.fixture(scope="module")
def process():
    return Process.of(kits.load(lna.KIT))


def test_spiral_pick_takes_the_higher_q_in_either_order(process, monkeypatch):
    families = [(8, 2.1, 5), (12, 2.1, 4)]
    picks = []
    for order in (families, families[::-1]):
        monkeypatch.setitem(lna.FAMILIES, "lg", order)
        picks.append(lna.pick_spiral("lg", 9e-9, process))
    assert picks[0] == picks[1]
    assert (picks[0].w, picks[0].turns) == (12, 4)
    assert lna.effective(picks[0], process) == pytest.approx(9e-9, rel=0.001)


def test_spiral_pick_keeps_under_the_fill_block_limit(process, monkeypatch):
    monkeypatch.setitem(lna.FAMILIES, "lg", [(16, 2.1, 4)])
    with pytest.raises(lna.SizingError, match="no lg spiral"):
        lna.pick_spiral("lg", 11e-9, process)
    found = lna.pick_spiral("lg", 10e-9, process)
    assert found.outer() <= lna.largest_outer()


def test_no_m2_in_range_is_refused(tmp_path):
    choices = replace(lna.Choices(), m2_row_fingers=(25,))
    with pytest.raises(lna.SizingError, match="puts La in"):
        lna.size(tmp_path, choices)


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return lna.size(tmp_path_factory.mktemp("sized"))


def test_committed_description_and_targets_are_the_sizing_output(sized):
    sizes = sized
    assert lna.description(sizes) == (ROOT / "designs" / "lna.toml").read_text()
    assert lna.targets(sizes) == (ROOT / "benches" / "lna_targets.toml").read_text()

    # The input is matched on the extracted first stage, whose retune file says so, and not on the schematic.
    retuned = tomllib.loads((ROOT / lna.Choices().retune).read_text())["after"]["zin_ohm"]
    assert abs(complex(*retuned) - lna.Z0) < lna.MATCH_TOLERANCE


def drawn_sizes(choices):
    """Sizes of the committed kind with no runs behind them, for the description's form."""
    spiral = lna.Spiral(12.0, 2.1, 190.0, 5)
    return lna.Sizes(choices, m1_current=2.5e-3, m3_current=1.8e-3, lg=spiral, ls=spiral, la=spiral, ld=spiral,
                     ld2=spiral, cd=0.37e-12, cc=80e-15, co=0.38e-12, cex=0.15e-12)


def test_output_loss_off_adds_nothing():
    sizes = drawn_sizes(replace(lna.Choices(), output_loss=0.0))
    assert "RLOUT" not in lna.description(sizes)
    assert not any("RLOUT" in line for line in lna.block_lines(sizes))


def test_output_loss_is_an_rppd_from_rfout_to_vss_after_co():
    sizes = drawn_sizes(replace(lna.Choices(), output_loss=1800.0))
    names = [name for name, *_ in lna.instances(sizes)]
    assert names[names.index("CO") + 1] == "RLOUT"
    _, primitive, parameters, pins = lna.instances(sizes)[names.index("RLOUT")]
    assert primitive == "resistor" and pins == {"PLUS": "RFOUT", "MINUS": "VSS", "B": "VSS"}
    assert parameters["l"] == pytest.approx(1800 / lna.RPPD_SHEET, abs=0.01) and parameters["w"] == 1.0
    assert "XRLOUT_R0 RFOUT VSS VSS rppd w=1u l=6.92u ps=0.18u b=0" in lna.block_lines(sizes)
    assert 'name = "RLOUT"' in lna.description(sizes)
    off = lna.description(drawn_sizes(replace(lna.Choices(), output_loss=0.0))).splitlines()
    on = lna.description(sizes).splitlines()
    assert len(on) == len(off) + 8


def test_a_negative_output_loss_is_refused(tmp_path):
    with pytest.raises(lna.SizingError, match="negative"):
        lna.size(tmp_path, replace(lna.Choices(), output_loss=-1.0))
# bias laws

STARTUP = {"constant_gm": {"MS1", "MS2", "MS3"}, "resistor": set(), "triode": {"MS1", "MS2", "MS3"},
           "blend": {"MS1", "MS2", "MS3", "MS4", "MS5", "MS6"}}


@pytest.fixture(scope="module", params=lna.BIAS_LAWS)
def biased(request, sized, tmp_path_factory):
    """The sized block with its bias generator re-sized at tt under one law."""
    sizes = copy.deepcopy(sized)
    sizes.choices = replace(sizes.choices, bias_law=request.param)
    runner = lna.Runner(tmp_path_factory.mktemp(request.param))
    lna.size_bias(sizes, runner)
    return sizes, runner


def test_each_law_holds_the_asked_branch_currents_at_tt(biased):
    sizes, runner = biased
    op = lna.block_op(sizes, runner)
    assert op["i1"] == pytest.approx(sizes.m1_current, rel=0.005)
    assert op["i3"] == pytest.approx(sizes.m3_current, rel=0.005)
    for figure, _, current, *_ in lna.reference_targets(sizes.choices):
        assert op[figure] == pytest.approx(current, rel=0.005)
    assert sum(current for _, _, current, *_ in lna.reference_targets(sizes.choices)) == pytest.approx(
        sizes.choices.reference_ma * 1e-3)


def test_each_law_describes_the_devices_that_it_simulated(biased):
    sizes, _ = biased
    written = {entry["name"]: entry for entry in tomllib.loads(lna.description(sizes))["instance"]}
    simulated = "\n".join(lna.block_lines(sizes))
    devices = lna.bias_devices(sizes)
    for device in devices:
        entry = written[device.name]
        assert entry["parameters"]["l"] == device.length
        assert f"X{device.name}_" in simulated
    assert {device.name for device in devices if device.name.startswith("MS")} == STARTUP[sizes.choices.bias_law]
    assert lna.targets(sizes) == (ROOT / "benches" / "lna_targets.toml").read_text()


@pytest.mark.parametrize("overrides, message", [
    ({"bias_law": "bandgap"}, "no bias law 'bandgap'"),
    ({"bias_law": "blend", "blend_share": 0.0}, "not between 0 and 1"),
    ({"bias_law": "blend", "blend_share": 1.0}, "not between 0 and 1"),
])
def test_an_unknown_law_or_share_fails_before_any_run(tmp_path, overrides, message):
    with pytest.raises(lna.SizingError, match=message):
        lna.size(tmp_path, replace(lna.Choices(), **overrides))
    assert not any(tmp_path.iterdir())


def test_block_gm_of_m1_against_the_device_alone(sized, tmp_path):
    """M1's gm summed over its rows in the whole block, held against the gate sweep of M1 alone at its current."""
    op = lna.block_op(sized, lna.Runner(tmp_path))
    alone = sized.figures["m1"]
    assert op["i1"] == pytest.approx(alone.current, rel=0.01)
    # the block holds M1's drain near 0.71 V where the device alone had 0.6 V
    assert op["g1"] == pytest.approx(alone.gm, rel=0.03)


def test_supply_branches_of_the_blend():
    sizes = drawn_sizes(lna.Choices())
    parts = dict(lna.supply_branches(sizes))
    assert {name for name, part in parts.items() if part == "start-up"} == {"MS1", "MS4"}
    assert {name for name, part in parts.items() if part == "mirrors"} == {"MP3", "MP4", "MP5", "MP6"}
    assert {name for name, part in parts.items() if part == "reference"} == {"MP1", "MP2", "MP7", "MP8"}


def test_idd_budget_adds_up_to_the_supply_current(sized, tmp_path):
    budget = lna.idd_budget(sized, lna.Runner(tmp_path), "tt")
    assert all(budget[part] > 0 for part in lna.BUDGET)
    assert abs(budget["rest"]) < 1e-3 * budget["IDD"]
    assert budget["M1 and M2"] == pytest.approx(sized.m1_current, rel=0.01)
    assert budget["M3"] == pytest.approx(sized.m3_current, rel=0.01)
