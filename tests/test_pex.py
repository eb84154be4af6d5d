import math
import tomllib

import klayout.db as db
import pytest

from conftest import BUILD, CASES, ROOT, build_cell, built_layout, built_record
from rfcells import description, pex
from rfcells.kit import inductor2, sg13g2
from rfcells.spiral import inductance, pi_model
from rfcells.spiral.process import MU0, Process
from spice import kit_models, read_figure, run_ngspice

LIBRARY = ROOT / "models" / "inductor2.lib"

MAGIC_NETLIST = """* NGSPICE file created from spiral_4n.ext - technology: ihp-sg13g2

.subckt spiral_4n P M VSS
C0 M VSS 3.44223f
C1 P VSS 3.0222f
R0 P P.n0 0.0123
.ends
"""


def test_capacitance_sums_every_unit():
    assert pex.capacitance_fF("C0 a b 3.5f\nC1 a b 1e-15\nc2 a b 2p\nR1 a b 3\n* C3 a b 1p\n") == pytest.approx(2004.5)


@pytest.mark.parametrize("line", ["C0 a b 3x", "C0 a b", "C0 a b f"])
def test_capacitance_refuses_a_value_it_cant_read(line):
    with pytest.raises(pex.ExtractionError):
        pex.capacitance_fF(line)


def test_magic_body_keeps_ports_and_elements():
    ports, body, transistors = pex.magic_body(MAGIC_NETLIST, "spiral_4n", sg13g2)
    assert ports == ["P", "M", "VSS"]
    assert body == ["C0 M VSS 3.44223f", "C1 P VSS 3.0222f", "R0 P P.n0 0.0123"]
    assert transistors == []


def test_magic_body_joins_continuation_lines():
    text = MAGIC_NETLIST.replace("C1 P VSS 3.0222f", "C1 P VSS\n+ 3.0222f")
    assert pex.magic_body(text, "spiral_4n", sg13g2)[1][1] == "C1 P VSS 3.0222f"


@pytest.mark.parametrize("text", [
    MAGIC_NETLIST.replace(".subckt spiral_4n", ".subckt other"),
    MAGIC_NETLIST.replace(".ends", ""),
    MAGIC_NETLIST.replace("C1 P VSS 3.0222f", "L1 P VSS 1n"),
], ids=["no subcircuit", "no ends", "an inductor"])
def test_magic_body_refuses_a_garbled_netlist(text):
    with pytest.raises(pex.ExtractionError):
        pex.magic_body(text, "spiral_4n", sg13g2)


def test_magic_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pex.ExtractionError, match="magic is not on PATH"):
        pex.run_magic(tmp_path / "none.gds", "none", tmp_path, False, sg13g2)


def test_missing_build_fails(tmp_path):
    with pytest.raises(pex.ExtractionError, match="build the cell first"):
        pex.extract("spiral_4n", tmp_path, ["P", "M", "VSS"], sg13g2)


def test_magic_body_sets_transistors_apart():
    line = "X0 P M VSS VSS sg13_lv_nmos w=2u l=0.13u"
    resistor = "X1 P M VSS rppd l=4u w=1u"
    text = MAGIC_NETLIST.replace("C1 P VSS 3.0222f", f"{line}\n{resistor}")
    _, body, transistors = pex.magic_body(text, "spiral_4n", sg13g2)
    assert transistors == [line]
    assert body == ["C0 M VSS 3.44223f", resistor, "R0 P P.n0 0.0123"]


# on built spiral cells


def full_model(record):
    params = record.devices[0].params
    shield = " shield=1" if params.get("shield") else ""
    return (f"X1 p 0 0 inductor2 w={params['w'] / 1000}u s={params['s'] / 1000}u d={params['d'] / 1000}u "
            f"nr_r={params['nr_r']}{shield}")


def extracted(cell):
    path = BUILD / "extracted" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    return path.read_text()


def q_of(netlist, instance, tmp_path, models):
    lines = ["* Q at 2.44 GHz", f".include {LIBRARY}", netlist, instance, "I1 0 p dc 0 ac 1",
             ".control", "ac lin 1 2.44e9 2.44e9", "let q = imag(v(p)) / real(v(p))", "print q", ".endc", ".end", ""]
    return read_figure(run_ngspice("\n".join(lines), tmp_path, models), "q")


@pytest.mark.parametrize("cell", ["spiral_4n", "spiral_8n_shielded", "spiral_lg_shielded"])
def test_extracted_spiral_has_the_full_model_q(kit_root, tmp_path, cell):
    models = kit_models(kit_root)
    record = built_record(cell)
    params = record.devices[0].params
    model_q = q_of("", full_model(record), tmp_path, models)
    spiral = inductor2.Spiral.from_parameters(params)
    hand = pi_model.quality(spiral, Process.of(sg13g2), shielded=bool(params.get("shield")))
    assert model_q == pytest.approx(hand, rel=1e-3)

    # Magic's few fF of stubs and ring move Q by well under 1 %
    assert q_of(extracted(cell), f"X1 p 0 0 {cell}", tmp_path, models) == pytest.approx(model_q, rel=0.01)


@pytest.mark.parametrize("cell", ["spiral_8n", "spiral_8n_shielded"])
def test_spiral_lines_alone_are_the_full_model(kit_root, tmp_path, cell):
    models = kit_models(kit_root)
    layout = built_layout(cell)
    record = built_record(cell)
    (placed,) = pex.find_spirals(layout, layout.cell(cell), record, sg13g2)
    body = "\n".join(pex.spiral_lines([placed], Process.of(sg13g2)))
    netlist = f".subckt alone P M VSS\n{body}\n.ends"
    alone = q_of(netlist, "X2 p 0 0 alone", tmp_path, models)
    assert alone == pytest.approx(q_of("", full_model(record), tmp_path, models), rel=1e-6)


def test_shielded_spiral_writes_its_shield_node_and_resistor():
    body = extracted("spiral_8n_shielded")
    assert "XL1_L1 P M L1_L1_shield inductor2 w=10u s=2.1u d=160u nr_r=5 shield=1 shunt=0" in body
    (resistor,) = [line for line in body.splitlines() if line.startswith("RL1_L1_shield ")]
    spiral = inductor2.Spiral.from_parameters(built_record("spiral_8n_shielded").devices[0].params)
    words = resistor.split()
    assert words[1:3] == ["L1_L1_shield", "VSS"]
    assert float(words[3]) == pytest.approx(pi_model.shield_resistance(spiral, Process.of(sg13g2)), rel=1e-5)
    assert words[4] == f"tc1={sg13g2.SHEET_TEMPERATURE_COEFFICIENT['Metal1']:.6e}"
    assert "L1_L1_sub" not in body


# shield against the record

def cut_metal1(layout, cut):
    """Take from each cell's own Metal1 what cut(marker) gives, the marker in that cell's frame."""
    metal = layout.layer(*sg13g2.LAYERS["Metal1"])
    for cell in layout.each_cell():
        marker = db.Region(cell.begin_shapes_rec(layout.layer(*sg13g2.LAYERS["IND"])))
        kept = db.Region(cell.shapes(metal)) - cut(marker)
        cell.shapes(metal).clear()
        cell.shapes(metal).insert(kept)


def test_shield_that_the_record_lacks_is_refused():
    layout = built_layout("spiral_8n_shielded")
    record = built_record("spiral_8n_shielded")
    del record.devices[0].params["shield"]
    with pytest.raises(pex.ExtractionError, match="spiral L1_L1 holds Metal1 under its marker, and its record "
                                                  "says unshielded"):
        pex.find_spirals(layout, layout.cell("spiral_8n_shielded"), record, sg13g2)


def test_missing_shield_that_the_record_holds_is_refused():
    layout = built_layout("spiral_8n_shielded")
    cut_metal1(layout, lambda marker: marker)
    with pytest.raises(pex.ExtractionError, match="spiral L1_L1 has no Metal1 under its marker, and its record "
                                                  "says shielded"):
        pex.find_spirals(layout, layout.cell("spiral_8n_shielded"), built_record("spiral_8n_shielded"), sg13g2)


def test_untied_shield_has_no_net_and_is_refused():
    layout = built_layout("spiral_8n_shielded")
    cut_metal1(layout, lambda marker: marker.sized(1000) - marker)
    with pytest.raises(pex.ExtractionError, match="reaches no tap outside its marker"):
        pex.find_spirals(layout, layout.cell("spiral_8n_shielded"), built_record("spiral_8n_shielded"), sg13g2)


def test_magic_netlist_without_the_shield_net_fails(monkeypatch, tmp_path):
    for folder in ("gds", "records"):
        (tmp_path / folder).mkdir()
        source = BUILD / folder / f"spiral_8n_shielded.{'gds' if folder == 'gds' else 'json'}"
        (tmp_path / folder / source.name).write_bytes(source.read_bytes())
    netlist = MAGIC_NETLIST.replace("spiral_4n", "spiral_8n_shielded").replace("VSS", "GND")
    run = pex.MagicRun(netlist, "scale 1000 1 0.5\n", "scale 1000 1 0.5\n")
    monkeypatch.setattr(pex, "run_magic", lambda *arguments: run)
    with pytest.raises(pex.ExtractionError, match="has no shield net VSS for spiral L1_L1"):
        pex.extract("spiral_8n_shielded", tmp_path, ["P", "M"], sg13g2)


def test_record_without_the_spiral_fails():
    layout = built_layout("spiral_4n")
    record = built_record("spiral_4n")
    record.devices = []
    with pytest.raises(pex.ExtractionError, match="matches 0 inductor2 devices"):
        pex.find_spirals(layout, layout.cell("spiral_4n"), record, sg13g2)


def test_cell_without_a_spiral_fails():
    with pytest.raises(pex.ExtractionError, match="holds no spiral"):
        pex.extract("mim", BUILD, ["A", "B", "C"], sg13g2)


# coupling of two spirals

def dipole_mutual(spiral, distance):
    """Two equal coplanar spirals far apart, each its turns' octagon areas as one magnetic dipole."""
    area = sum(2 * math.tan(math.pi / 8) * spiral.turn_diameter(k) ** 2 for k in range(spiral.turns))
    return -MU0 * area * area / (4 * math.pi * distance ** 3)


def test_pair_coupling_against_two_dipoles(tmp_path):
    result = build_cell(CASES / "descriptions" / "spiral_pair.toml", tmp_path)
    assert result.returncode == 0, result.stderr
    pair_description = description.read(CASES / "descriptions" / "spiral_pair.toml")
    pex.extract("spiral_pair", tmp_path, pair_description.ports, sg13g2)
    coupling = tomllib.loads((tmp_path / "extracted" / "spiral_pair.coupling.toml").read_text())

    (pair,) = coupling["pair"]
    assert pair["first"] == ["P1", "M1"] and pair["second"] == ["P2", "M2"]
    spiral = inductor2.Spiral(8e-6, 2.1e-6, 110e-6, 2)
    first, second = (instance.slot[0] for instance in pair_description.instances)
    distance = abs(second - first) * sg13g2.PLACEMENT_GRID[0] * 1e-9
    hand = dipole_mutual(spiral, distance)
    assert pair["mutual_nh"] * 1e-9 == pytest.approx(hand, rel=0.25)
    self_inductance = inductance.inductance(spiral, Process.of(sg13g2))
    assert pair["k"] == pytest.approx(pair["mutual_nh"] * 1e-9 / self_inductance, rel=1e-4)

    netlist = (tmp_path / "extracted" / "spiral_pair.spice").read_text()
    assert netlist.count(" inductor2 ") == 2 and "shunt=0" in netlist


# nodes that only capacitors reach

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_a_node_reached_only_by_capacitors_becomes_series_pairs(order):
    lines = ["C0 a_1# OUT 1f", "C1 a_1# VSS 3f", "C2 VDD a_1# 2f"]
    body = [lines[k] for k in order] + ["R0 OUT VDD 10", "C3 OUT VSS 5f"]
    kept, folded = pex.floating_reduced(body, [], ["OUT", "VDD", "VSS"])
    assert folded == 1 and "C3 OUT VSS 5f" in kept and not any("a_1#" in line for line in kept)
    pairs = {frozenset(line.split()[1:3]): float(line.split()[3]) for line in kept if line.startswith("Cfloat")}
    assert pairs == pytest.approx({frozenset(("OUT", "VSS")): 0.5e-15, frozenset(("OUT", "VDD")): 1e-15 / 3,
                                   frozenset(("VSS", "VDD")): 1e-15})


def test_a_node_on_a_device_is_not_folded():
    body = ["C0 a_1# OUT 1f", "C1 a_1# VSS 3f"]
    kept, folded = pex.floating_reduced(body, ["XM1 a_1# G S VSS sg13_lv_nmos w=1u l=0.13u"], ["OUT", "VSS"])
    assert folded == 0 and kept == body


def test_two_loose_nodes_on_one_capacitor_fail():
    with pytest.raises(pex.ExtractionError, match="nothing else reaches"):
        pex.floating_reduced(["C0 a_1# a_2# 1f"], [], ["VSS"])


def test_a_garbled_loose_capacitor_fails():
    with pytest.raises(pex.ExtractionError, match="can't read"):
        pex.floating_reduced(["C0 a_1# VSS lots"], [], ["VSS"])
