import copy
import json
from dataclasses import replace

import klayout.db as db
import pytest

from conftest import CASES, ROOT, build_cell
from rfcells import description, pex
from rfcells.kit import sg13g2
from rfcells.record import Device, Record
from spice import kit_models, model_header, read_figure, run_ngspice

CELL = "spiral_rf_devices"
CASE = CASES / "descriptions" / f"{CELL}.toml"
LIBRARY = ROOT / "models" / "inductor2.lib"


def instance_lines(text, models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """Each transistor line of a netlist by its name: nodes, model and parameters."""
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and len(words) > 5 and words[5] in models:
            params = dict(word.split("=", 1) for word in words[6:])
            lines[words[0]] = (words[1:5], words[5], params)
    return lines


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The case cell built, and extracted once as rows and once as fingers, with Magic's files of each run."""
    build = tmp_path_factory.mktemp("build")
    result = build_cell(CASE, build)
    assert result.returncode == 0, result.stderr
    ports = description.read(CASE).ports

    runs = []
    real = pex.run_magic

    def keep(*arguments):
        runs.append(real(*arguments))
        return runs[-1]

    pex.run_magic = keep
    try:
        forms = {f"{form}{'' if resistance else '_c'}": pex.extract(CELL, build, ports, sg13g2, resistance=resistance,
                                                                   fingers=form == "fingers").read_text()
                 for resistance in (True, False) for form in ("rows", "fingers")}
    finally:
        pex.run_magic = real
    schematic = (build / "netlist" / f"{CELL}.spice").read_text()
    record = Record.from_dict(json.loads((build / "records" / f"{CELL}.json").read_text()))
    layout = db.Layout()
    layout.read(str(build / "gds" / f"{CELL}.gds"))
    return {**forms, "schematic": schematic, "record": record, "layout": layout, "run": runs[0], "build": build}


# the two forms against the schematic

def test_each_drawn_device_is_one_instance_as_the_schematic_writes_it(extracted):
    schematic = instance_lines(extracted["schematic"])
    rows = instance_lines(extracted["rows"])
    assert len(schematic) == 9
    assert sorted(rows) == sorted(schematic)

    nets = {}
    for name, (nodes, model, params) in rows.items():
        drawn_nodes, drawn_model, drawn_params = schematic[name]
        assert model == drawn_model
        assert params == {**drawn_params, "pre_layout": "0"}
        for node, net in zip(nodes, drawn_nodes):
            assert nets.setdefault(pex.net_of(node), net) == net, f"{name}: {node} is not on {net}"

    # labelled nets keep their names, and the drain of M1 meets the source of M2 on Magic's unlabelled net
    assert {magic: net for magic, net in nets.items() if magic == net} == {
        net: net for net in ("G", "S", "G2", "D2", "VSS")}
    assert len(set(nets.values())) == len(nets)


def test_rows_carry_ng_width_rfmode_and_pre_layout(extracted):
    rows = instance_lines(extracted["rows"])
    params = {name: line[2] for name, line in rows.items()}
    assert [params[f"XM1_M{index}"]["ng"] for index in range(2)] == ["3", "3"]
    assert [params[f"XM1_M{index}"]["w"] for index in range(2)] == ["15u", "15u"]
    assert params["XM2_M0"]["ng"] == "2" and params["XM2_M0"]["w"] == "8u"
    assert {name for name, values in params.items() if values.get("rfmode") == "1"} == {
        "XM1_M0", "XM1_M1", "XM1_D0", "XM1_D1", "XM1_D2", "XM1_D3"}
    assert all(values["pre_layout"] == "0" for values in params.values())
    assert all(values["l"] == "0.13u" for values in params.values())


def test_fingers_keep_magics_devices(extracted):
    fingers = instance_lines(extracted["fingers"])
    assert len(fingers) == 14
    widths = sorted(values["w"] for _, _, values in fingers.values())
    assert widths == ["4u"] * 4 + ["5u"] * 10
    assert sum(values.get("rfmode") == "1" for _, _, values in fingers.values()) == 10
    assert all(values["w"] == "5u" for _, _, values in fingers.values() if values.get("rfmode") == "1")
    assert all(values["pre_layout"] == "0" and "ng" not in values for _, _, values in fingers.values())
    assert all("ad" in values and "as" in values for _, _, values in fingers.values())


def test_both_forms_keep_the_wiring_and_the_spiral(extracted):
    for form in ("rows", "fingers"):
        text = extracted[form]
        assert text.splitlines()[1] == f".subckt {CELL} P G S G2 VSS"
        assert "XL1_L1 P D2 L1_L1_sub inductor2 w=19u s=2.1u d=166u nr_r=2 shunt=0" in text
        assert sum(line.startswith("R") for line in text.splitlines()) > 50

    # Magic numbers its elements and sub-nodes afresh on each run, so the two runs are compared by their sums
    rows, fingers = (extracted[form].splitlines() for form in ("rows", "fingers"))
    assert sum(line.startswith("R") for line in rows) == sum(line.startswith("R") for line in fingers)
    assert pex.capacitance_fF(extracted["rows"]) == pytest.approx(pex.capacitance_fF(extracted["fingers"]), rel=1e-6)


def test_rows_draw_the_schematics_current(extracted, kit_root, tmp_path):
    """The schematic and both forms at one bias point, with Magic's capacitance only and with its resistance too.

    Without the wiring's resistance the three draw the same current. With it the fingers draw 3.4 % less, and the
    rows, each fed at one node, 1.1 % less again. A row lost or a terminal on a wrong net moves it far more.
    """
    models = kit_models(kit_root)
    currents = {}
    for form in ("schematic", "rows_c", "fingers_c", "rows", "fingers"):
        deck = [f"* {CELL} at one bias point", model_header(models, "tt", 27).rstrip(), f".include {LIBRARY}",
                extracted[form], f"X1 P G S G2 0 {CELL}", "VP P 0 1.2", "VG G 0 0.7", "VS S 0 0", "VG2 G2 0 1.2",
                ".control", "op", "let current = -i(VP)", "print current", ".endc", ".end", ""]
        currents[form] = read_figure(run_ngspice("\n".join(deck), tmp_path, models), "current")
    print(", ".join(f"{form} {current * 1e3:.4f} mA" for form, current in currents.items()))
    assert currents["schematic"] > 1e-4
    assert currents["rows_c"] == pytest.approx(currents["schematic"], rel=1e-6)
    assert currents["fingers_c"] == pytest.approx(currents["schematic"], rel=1e-6)
    assert currents["fingers"] == pytest.approx(currents["schematic"], rel=0.06)
    assert currents["rows"] == pytest.approx(currents["fingers"], rel=0.02)


# matching Magic's fingers to the drawn devices

def fingers_of(extracted):
    run = extracted["run"]
    _, _, transistors = pex.magic_body(run.netlist, CELL, sg13g2)
    return pex.magic_fingers(transistors, run, sg13g2)


def drawn_of(extracted, record=None, layout=None):
    layout = layout or extracted["layout"]
    return pex.drawn_devices(layout, layout.cell(CELL), record or extracted["record"], sg13g2)


def test_each_finger_finds_its_drawn_device(extracted):
    drawn = drawn_of(extracted)
    pex.match_fingers(CELL, drawn, fingers_of(extracted))
    assert [(item.device.name, len(item.fingers)) for item in drawn] == [
        ("M1_D0", 1), ("M1_M0", 3), ("M1_D1", 1), ("M1_D2", 1), ("M1_M1", 3), ("M1_D3", 1),
        ("M2_D0", 1), ("M2_M0", 2), ("M2_D1", 1)]


def gate_of(extracted, name, index):
    drawn = drawn_of(extracted)
    fingers = fingers_of(extracted)
    pex.match_fingers(CELL, drawn, fingers)
    (item,) = [item for item in drawn if item.device.name == name]
    return fingers, item.fingers[index]


def test_a_missing_finger_is_named_by_its_device(extracted):
    fingers, lost = gate_of(extracted, "M1_M1", 1)
    fingers.remove(lost)
    with pytest.raises(pex.ExtractionError, match="device M1_M1 has no transistor of Magic's on its finger 2 of 3"):
        pex.match_fingers(CELL, drawn_of(extracted), fingers)


def test_an_extra_finger_is_named_by_its_device(extracted):
    fingers, twin = gate_of(extracted, "M2_M0", 0)
    fingers.append(copy.copy(twin))
    with pytest.raises(pex.ExtractionError, match="device M2_M0 has two of Magic's transistors on its finger 1"):
        pex.match_fingers(CELL, drawn_of(extracted), fingers)


def test_a_finger_off_every_drawn_gate_fails(extracted):
    fingers, moved = gate_of(extracted, "M1_M0", 2)
    moved.point = (moved.point[0], moved.point[1] - 20000)
    with pytest.raises(pex.ExtractionError, match=f"Magic's transistor {moved.name} at .* lies on no finger"):
        pex.match_fingers(CELL, drawn_of(extracted), fingers)


@pytest.mark.parametrize("width", [4990, 5010])
def test_a_finger_of_another_width_fails(extracted, width):
    fingers, odd = gate_of(extracted, "M1_M0", 1)
    odd.w = width
    with pytest.raises(pex.ExtractionError, match=f"device M1_M0 is sg13_lv_nmos of 5000 by 130 nm a finger, and "
                                                  f"Magic's {odd.name} on its finger 2 is sg13_lv_nmos of {width}"):
        pex.match_fingers(CELL, drawn_of(extracted), fingers)


def test_a_record_with_an_extra_row_fails(extracted):
    record = copy.deepcopy(extracted["record"])
    (last,) = [device for device in record.devices if device.name == "M1_M1"]
    record.devices.insert(record.devices.index(last) + 1, replace(last, name="M1_M2"))
    with pytest.raises(pex.ExtractionError, match="device M1_M2 has no row of fingers, as instance M1 draws 2 rows"):
        drawn_of(extracted, record=record)


def test_a_record_with_a_row_fewer_fails(extracted):
    record = copy.deepcopy(extracted["record"])
    record.devices = [device for device in record.devices if device.name != "M1_M1"]
    with pytest.raises(pex.ExtractionError, match="instance M1 draws 2 rows of fingers for its 1 devices M1_M0"):
        drawn_of(extracted, record=record)


@pytest.mark.parametrize("ng", [2, 4])
def test_a_row_of_another_finger_count_fails(extracted, ng):
    record = copy.deepcopy(extracted["record"])
    (device,) = [device for device in record.devices if device.name == "M1_M0"]
    device.params["ng"] = ng
    with pytest.raises(pex.ExtractionError, match=f"device M1_M0 is drawn with 3 fingers between its dummies, and "
                                                  f"its record says ng={ng}"):
        drawn_of(extracted, record=record)


def test_two_rows_joined_in_one_activ_fail(extracted):
    layout = db.Layout()
    layout.read(str(extracted["build"] / "gds" / f"{CELL}.gds"))
    cell = layout.cell(f"{CELL}_M1")
    active = layout.layer(*sg13g2.LAYERS["Activ"])
    rows = sorted(db.Region(cell.shapes(active)).merged().interacting(
        db.Region(cell.shapes(layout.layer(*sg13g2.LAYERS["GatPoly"])))).each(), key=lambda row: row.bbox().bottom)
    joined = db.Box(rows[0].bbox().left, rows[0].bbox().top - 10, rows[0].bbox().right, rows[1].bbox().bottom + 10)
    cell.shapes(active).insert(joined)
    with pytest.raises(pex.ExtractionError, match="device M1_M1 has no row of fingers, as instance M1 draws 1 rows"):
        drawn_of(extracted, layout=layout)


def test_a_record_device_without_a_drawn_cell_fails(extracted):
    record = copy.deepcopy(extracted["record"])
    record.devices.append(replace(record.devices[-1], name="M9_M0"))
    with pytest.raises(pex.ExtractionError, match="no instance cell in the layout draws M9_M0"):
        drawn_of(extracted, record=record)


def test_a_finger_on_foreign_nets_fails(extracted):
    fingers, wrong = gate_of(extracted, "M2_M0", 0)
    wrong.drain, wrong.source = "G2.t9", "G2.t8"
    drawn = drawn_of(extracted)
    pex.match_fingers(CELL, drawn, fingers)
    with pytest.raises(pex.ExtractionError, match="M2_M0"):
        pex.terminal_nodes(CELL, drawn)


# the node that a row takes

@pytest.mark.parametrize("nodes, node", [
    (["S.t1", "S.t2", "S.t2"], "S.t2"),
    (["S.t2", "S.t1", "S.t1"], "S.t1"),
    (["D.t4", "D.t4", "D.t5", "D.t5"], "D.t4"),
    (["D.t5", "D.t5", "D.t4", "D.t4"], "D.t5"),
    (["G.t0"], "G.t0"),
], ids=["most last", "most first", "tie", "tie reversed", "one"])
def test_a_row_takes_the_node_most_of_its_fingers_share(nodes, node):
    assert pex.shared_node(nodes) == node


@pytest.mark.parametrize("node, net", [("S.t12", "S"), ("G.n3", "G"), ("a_n4496_n4837.t4", "a_n4496_n4837"),
                                       ("a_n4496_n4837#", "a_n4496_n4837"), ("VSS", "VSS")])
def test_net_of_drops_the_sub_node(node, net):
    assert pex.net_of(node) == net


# Magic's files

def test_magic_lines_pair_with_the_ext_devices(extracted):
    fingers = fingers_of(extracted)
    assert len(fingers) == 14
    assert len({finger.point for finger in fingers}) == 14


def test_a_netlist_line_without_its_ext_device_fails(extracted):
    run = extracted["run"]
    _, _, transistors = pex.magic_body(run.netlist, CELL, sg13g2)
    with pytest.raises(pex.ExtractionError, match="has no device of the same nodes and size in its .ext"):
        pex.magic_fingers(transistors + [transistors[0].replace("X", "X99", 1).replace("w=", "w=1")], run,
                          sg13g2)
    with pytest.raises(pex.ExtractionError, match="Magic's .ext holds 1 transistors more than its netlist"):
        pex.magic_fingers(transistors[1:], run, sg13g2)


def test_an_ext_without_its_scale_fails(extracted):
    run = replace(extracted["run"], ext=extracted["run"].ext.replace("scale ", "scales "))
    _, _, transistors = pex.magic_body(run.netlist, CELL, sg13g2)
    with pytest.raises(pex.ExtractionError, match="has no scale line"):
        pex.magic_fingers(transistors, run, sg13g2)


def test_an_ext_transistor_without_its_nodes_fails():
    line = 'device msubckt sg13_lv_nmos 176 203 177 204 l=26 w=1000 "VSS" "G" 52 0 "S" 1000 0'
    with pytest.raises(pex.ExtractionError, match="without bulk, gate and two diffusions"):
        pex.ext_devices(f"scale 1000 1 0.5\n{line}\n", ".ext", {"sg13_lv_nmos"})


@pytest.mark.parametrize("resistance, missing", [(False, "ext"), (True, "ext"), (True, "res.ext"), (True, "spice")])
def test_a_missing_magic_output_fails(tmp_path, resistance, missing):
    for suffix in ("spice", "ext", "res.ext"):
        if suffix != missing:
            (tmp_path / f"{CELL}.{suffix}").write_text("scale 1000 1 0.5\n")
    with pytest.raises(pex.ExtractionError, match=f"Magic wrote no {CELL}.{missing} for {CELL}"):
        pex.read_magic(tmp_path, CELL, resistance)


def test_capacitance_only_needs_no_res_ext(tmp_path):
    for suffix in ("spice", "ext"):
        (tmp_path / f"{CELL}.{suffix}").write_text(suffix)
    run = pex.read_magic(tmp_path, CELL, False)
    assert (run.netlist, run.ext, run.resistance) == ("spice", "ext", None)


def test_the_fingers_option_writes_its_own_file(extracted):
    assert (extracted["build"] / "extracted" / f"{CELL}.fingers.spice").is_file()
    assert (extracted["build"] / "extracted" / f"{CELL}.spice").is_file()


# resistors, which stay as Magic writes them

def resistor_record(bends):
    device = Device("R1_R0", "rppd", {"1": "PLUS", "2": "MINUS", "bn": "VSS"},
                    {"w": 1000, "l": 4000, "ps": 180, "b": bends})
    return Record(cell="res", devices=[device])


def test_a_straight_resistor_is_kept():
    pex.check_resistors("res", resistor_record(0), sg13g2)


def test_a_bent_resistor_is_refused():
    with pytest.raises(pex.ExtractionError, match="resistor R1_R0 has 1 bends"):
        pex.check_resistors("res", resistor_record(1), sg13g2)
