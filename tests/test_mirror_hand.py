"""Hand check of the mirror1to4 current ratio at tt, 27 C."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror.sp"
BUILT = ROOT / "build" / "netlist" / "mirror1to4.spice"
UNIT = "sg13_lv_nmos w=8u l=1u ng=2"
DUMMY = "sg13_lv_nmos w=4u l=1u ng=1"
REFERENCE_CURRENT = 200e-6
RATIO = 4
STEP = 0.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = number' in ngspice's output, found {len(found)}")
    return float(found[0])


def run_ngspice(deck_text, folder, program="ngspice"):
    if shutil.which(program) is None:
        raise FileNotFoundError(f"{program} is not on PATH")
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed on {deck}:\n{output}")
    return output


def check_ratio(ratio):
    if abs(ratio / RATIO - 1) > 0.01:
        raise AssertionError(f"Iout/Iref is {ratio:.5g}, more than 1% away from {RATIO}")


@pytest.fixture
def kit(kit_root):
    ngspice = kit_root / "libs.tech" / "ngspice"
    for needed in ("models/cornerMOSlv.lib", "osdi/psp103.osdi", "osdi/psp103_nqs.osdi"):
        if not (ngspice / needed).is_file():
            pytest.fail(f"the kit has no {ngspice / needed}")
    return ngspice


@pytest.fixture
def folder(tmp_path, kit):
    # ngspice reads .spiceinit from its working folder, so the models' OSDI libraries load from here
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set numdgt=10\n"
        f"osdi {kit / 'osdi' / 'psp103.osdi'}\n"
        f"osdi {kit / 'osdi' / 'psp103_nqs.osdi'}\n"
    )
    return tmp_path


def header(kit):
    return f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n.param vdd=1.2\n"


def mirror_netlist(reference_units=4, output_units=16):
    lines = [".subckt mirror1to4 IN OUT VSS"]
    lines += [f"XR{n} IN IN VSS VSS {UNIT}" for n in range(1, reference_units + 1)]
    lines += [f"XO{n} OUT IN VSS VSS {UNIT}" for n in range(1, output_units + 1)]
    lines += [f"XD{n} VSS VSS VSS VSS {DUMMY}" for n in (1, 2)]
    lines.append(".ends mirror1to4")
    return "\n".join(lines) + "\n"


def mirror_deck(kit, netlist):
    title, body = BENCH.read_text().split("\n", 1)
    body, count = re.subn(
        r"^\.endc",
        "let current_ratio = i(vout) / i(vin)\nprint current_ratio\n.endc",
        body,
        count=1,
        flags=re.MULTILINE | re.IGNORECASE,
    )
    if count != 1:
        raise ValueError(f"{BENCH} has no .endc")
    return title + "\n" + header(kit) + netlist + body


def side(prefix, drain, gate, units):
    return [f"X{prefix}{n} {drain} {gate} 0 0 {UNIT}" for n in range(1, units + 1)]


def summed(prefix, units, quantity):
    terms = " + ".join(f"@n.x{prefix}{n}.nsg13_lv_nmos[{quantity}]" for n in range(1, units + 1))
    return f"let {prefix}_{quantity} = {terms}\nprint {prefix}_{quantity}"


def hand_deck(kit):
    lines = ["* mirror1to4 units as separate devices", header(kit)]

    # reference, diode-connected
    lines.append(f"Iref 0 DR {REFERENCE_CURRENT}")
    lines += side("r", "DR", "DR", 4)

    # outputs, gate copied from the reference
    lines.append("EG G 0 DR 0 1")
    lines.append("EM DM 0 DR 0 1")
    lines += side("m", "DM", "G", 16)
    lines.append("EH DX 0 DR 0 1")
    lines.append(f"VH DH DX {STEP}")
    lines += side("h", "DH", "G", 16)

    lines += [".control", "set num_threads=1", "op"]
    for prefix, units in (("r", 4), ("m", 16), ("h", 16)):
        lines += [summed(prefix, units, quantity) for quantity in ("ids", "gm", "gds")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def hand(kit, folder):
    output = run_ngspice(hand_deck(kit), folder)
    return {
        f"{prefix}_{quantity}": read_figure(output, f"{prefix}_{quantity}")
        for prefix in "rmh"
        for quantity in ("ids", "gm", "gds")
    }


def test_hand_currents_follow_the_unit_count(hand):
    reference = hand["r_ids"]
    assert reference == pytest.approx(REFERENCE_CURRENT, rel=1e-5)
    assert hand["r_gm"] / hand["r_gds"] > 10

    # equal drain voltages
    assert hand["m_ids"] == pytest.approx(RATIO * reference, rel=1e-5)
    check_ratio(hand["m_ids"] / reference)

    # drain 0.1 V higher, first order in gds
    # gds falls as the drain rises, so the first-order figure reads about 0.2% high at this step
    expected = RATIO * reference * (1 + hand["m_gds"] / hand["m_ids"] * STEP)
    assert hand["h_ids"] == pytest.approx(expected, rel=5e-3)
    assert hand["h_ids"] != pytest.approx(RATIO * reference, rel=5e-3)


def test_mirror_matches_the_hand_figure(kit, folder, hand):
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; run make build first")
    output = run_ngspice(mirror_deck(kit, BUILT.read_text()), folder)
    hand_error_pct = 100 * abs(hand["m_ids"] / (RATIO * hand["r_ids"]) - 1)
    assert read_figure(output, "ratio_err_pct") == pytest.approx(hand_error_pct, abs=0.01)
    check_ratio(read_figure(output, "current_ratio"))


@pytest.mark.parametrize("reference_units, output_units", [(16, 4), (4, 8), (4, 32)])
def test_mirror_of_the_wrong_ratio_fails(kit, folder, reference_units, output_units):
    output = run_ngspice(mirror_deck(kit, mirror_netlist(reference_units, output_units)), folder)
    ratio = read_figure(output, "current_ratio")
    assert ratio == pytest.approx(output_units / reference_units, rel=1e-3)
    assert read_figure(output, "ratio_err_pct") == pytest.approx(100 * abs(ratio / RATIO - 1), rel=1e-6)
    with pytest.raises(AssertionError):
        check_ratio(ratio)


@pytest.mark.parametrize("ratio", [3.96 + 1e-9, 4.0, 4.04 - 1e-9])
def test_ratio_within_one_percent_passes(ratio):
    check_ratio(ratio)


@pytest.mark.parametrize("ratio", [0.25, 1.0, 2.0, 3.96 - 1e-4, 4.04 + 1e-4, 8.0])
def test_ratio_past_one_percent_fails(ratio):
    with pytest.raises(AssertionError):
        check_ratio(ratio)


def test_parser_reads_one_figure():
    assert read_figure("No. of Data Rows : 1\nratio_err_pct = 9.25e-05\n", "ratio_err_pct") == 9.25e-05


@pytest.mark.parametrize(
    "text",
    [
        "",
        "Circuit: * mirror1to4 bench\nNo. of Data Rows : 1\n",
        "ratio_err_pct = nan\n",
        "ratio_err_pct = 0.1 %\n",
        "ratio_err_pct = 0.1\nratio_err_pct = 0.2\n",
    ],
)
def test_parser_refuses_garbled_output(text):
    with pytest.raises(ValueError):
        read_figure(text, "ratio_err_pct")


def test_missing_ngspice_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_ngspice("* empty\n.end\n", tmp_path, program="ngspice-not-installed")
