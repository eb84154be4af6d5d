"""Hand check of the mirror1to4 current ratio at tt, 27 C."""

import pytest

from conftest import BUILD, ROOT
from spice import kit_models, model_header, read_figure, run_ngspice

BENCH = ROOT / "benches" / "mirror.sp"
BUILT = BUILD / "netlist" / "mirror1to4.spice"
UNIT = "sg13_lv_nmos w=8u l=1u ng=2"
DUMMY = "sg13_lv_nmos w=4u l=1u ng=1"
REFERENCE_CURRENT = 200e-6
RATIO = 4
REFERENCE_UNITS = 4
OUTPUT_UNITS = RATIO * REFERENCE_UNITS
STEP = 0.1
QUANTITIES = ("ids", "gm", "gds")
SIDES = {"reference": REFERENCE_UNITS, "output": OUTPUT_UNITS, "raised": OUTPUT_UNITS}


@pytest.fixture
def models(kit_root):
    return kit_models(kit_root)


def header(models):
    return model_header(models, "tt", 27, vdd=1.2)


def mirror_netlist(reference_units, output_units):
    lines = [".subckt mirror1to4 IN OUT VSS"]
    lines += [f"Xreference{n} IN IN VSS VSS {UNIT}" for n in range(1, reference_units + 1)]
    lines += [f"Xoutput{n} OUT IN VSS VSS {UNIT}" for n in range(1, output_units + 1)]
    lines += [f"Xdummy{n} VSS VSS VSS VSS {DUMMY}" for n in (1, 2)]
    lines.append(".ends mirror1to4")
    return "\n".join(lines) + "\n"


def mirror_deck(models, netlist):
    title, body = BENCH.read_text().split("\n", 1)
    return title + "\n" + header(models) + netlist + body


def side(name, drain, gate):
    return [f"X{name}{n} {drain} {gate} 0 0 {UNIT}" for n in range(1, SIDES[name] + 1)]


def summed(name, quantity):
    terms = " + ".join(f"@n.x{name}{n}.nsg13_lv_nmos[{quantity}]" for n in range(1, SIDES[name] + 1))
    return f"let {name}_{quantity} = {terms}\nprint {name}_{quantity}"


def hand_deck(models):
    lines = ["* mirror1to4 units as separate devices", header(models)]

    # reference, diode-connected
    lines.append(f"Iref 0 DR {REFERENCE_CURRENT}")
    lines += side("reference", "DR", "DR")

    # outputs, gate copied from the reference
    lines.append("EG G 0 DR 0 1")
    lines.append("EM DM 0 DR 0 1")
    lines += side("output", "DM", "G")
    lines.append("EH DX 0 DR 0 1")
    lines.append(f"VH DH DX {STEP}")
    lines += side("raised", "DH", "G")

    lines += [".control", "set num_threads=1", "op"]
    lines += [summed(name, quantity) for name in SIDES for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def hand(models, tmp_path):
    output = run_ngspice(hand_deck(models), tmp_path, models)
    return {
        f"{name}_{quantity}": read_figure(output, f"{name}_{quantity}")
        for name in SIDES
        for quantity in QUANTITIES
    }


@pytest.fixture
def hand_error_pct(hand):
    return 100 * abs(hand["output_ids"] / (RATIO * hand["reference_ids"]) - 1)


def test_hand_currents_follow_the_unit_count(hand):
    reference = hand["reference_ids"]
    assert reference == pytest.approx(REFERENCE_CURRENT, rel=1e-5)
    assert hand["reference_gm"] / hand["reference_gds"] > 10

    # equal drain voltages
    assert hand["output_ids"] == pytest.approx(RATIO * reference, rel=1e-5)

    # drain 0.1 V higher, first order in gds
    # gds falls as the drain rises, so the first-order figure reads about 0.2% high at this step
    expected = RATIO * reference * (1 + hand["output_gds"] / hand["output_ids"] * STEP)
    assert hand["raised_ids"] == pytest.approx(expected, rel=5e-3)
    assert hand["raised_ids"] != pytest.approx(RATIO * reference, rel=5e-3)


def test_mirror_matches_the_hand_figure(models, tmp_path, hand, hand_error_pct):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing, so run make build first")
    output = run_ngspice(mirror_deck(models, BUILT.read_text()), tmp_path, models)
    assert read_figure(output, "current_ratio") == pytest.approx(hand["output_ids"] / hand["reference_ids"], rel=1e-5)
    assert read_figure(output, "ratio_err_pct") == pytest.approx(hand_error_pct, abs=0.01)


@pytest.mark.parametrize("reference_units, output_units", [(16, 4), (4, 8), (4, 32)])
def test_mirror_of_the_wrong_ratio_shows_it(models, tmp_path, hand_error_pct, reference_units, output_units):
    ratio = output_units / reference_units
    output = run_ngspice(mirror_deck(models, mirror_netlist(reference_units, output_units)), tmp_path, models)
    assert read_figure(output, "current_ratio") == pytest.approx(ratio, rel=1e-3)
    shift = read_figure(output, "ratio_err_pct") - hand_error_pct
    assert shift == pytest.approx(100 * abs(ratio / RATIO - 1), abs=0.01)
