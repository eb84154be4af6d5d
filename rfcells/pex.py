"""Extraction of cells that hold spirals, which Magic can't extract, and of their transistors as drawn."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from rfcells import kit as kits
from rfcells.netlist import device_line
from rfcells.record import Record
from rfcells.spiral import inductance, pi_model
from rfcells.spiral.process import Process

MAGIC_TIMEOUT = 600

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?$")


class ExtractionError(RuntimeError):
    pass


def capacitance_fF(text):
    """Sum of the capacitor values in a SPICE netlist, in fF."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise ExtractionError(f"capacitor line without a value: {line}")
        total += farad(words[3], line) * 1e15
    return total


def farad(word, line):
    match = VALUE.match(word.lower())
    if not match:
        raise ExtractionError(f"capacitor value that pex can't read: {line}")
    return float(match.group(1)) * SCALE[match.group(2)]


@dataclass
class Placed:
    """One spiral of the cell: its record device, its PCell and where it lies."""
    device: object
    geometry: object
    cell_index: int
    trans: db.ICplxTrans
    ports: dict  # label: (layer, box in dbu)

    @property
    def spiral(self):
        return self.geometry.Spiral.from_parameters(self.device.params)

    @property
    def shielded(self):
        return self.device.params.get("shield", 0) == 1

    def centre_lines(self, dbu):
        """The model's centre lines moved to where the PCell lies, in metres."""
        disp = db.DVector(self.trans.disp.x * dbu * 1e-6, self.trans.disp.y * dbu * 1e-6)
        trans = db.DCplxTrans(self.trans.mag, self.trans.angle, self.trans.is_mirror(), disp)
        lines = []
        for start, end in self.geometry.centre_lines(self.spiral):
            a, b = trans * db.DPoint(*start), trans * db.DPoint(*end)
            lines.append(((a.x, a.y), (b.x, b.y)))
        return lines


def find_spirals(layout, top, record, kit):
    """Each spiral PCell below the top cell, matched to its record device by the instance that holds it."""
    geometry = kit.SPIRAL
    devices = [device for device in record.devices if device.model == geometry.MODEL]
    placed = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        inst = iterator.current_inst_element().inst()
        cell = layout.cell(inst.cell_index)
        if cell.name.startswith(geometry.PCELL):
            trans = iterator.trans() * inst.cplx_trans
            owner = layout.cell(iterator.cell_index()).name
            prefix = owner[len(top.name) + 1:] + "_" if owner.startswith(top.name + "_") else None
            matches = [device for device in devices if prefix and device.name.startswith(prefix)]
            if len(matches) != 1:
                raise ExtractionError(f"{top.name}: the spiral in cell {owner} matches {len(matches)} {geometry.MODEL} "
                                      "devices of the record, not one")
            ports = port_boxes(layout, cell, trans, kit)
            spiral = Placed(matches[0], geometry, inst.cell_index, trans, ports)
            check_shield(layout, top, spiral, kit)
            placed.append(spiral)
            devices.remove(matches[0])
        iterator.next()

    if devices:
        names = ", ".join(device.name for device in devices)
        raise ExtractionError(f"{top.name}: no {geometry.PCELL} PCell in the layout for {names}")
    return placed


def check_shield(layout, top, spiral, kit):
    """Refuse a spiral whose Metal1 under its marker disagrees with the record's shield."""
    marker = db.Region(layout.cell(spiral.cell_index).begin_shapes_rec(
        layout.layer(*kit.LAYERS[spiral.geometry.MARKER_LAYER]))).transformed(spiral.trans)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[kit.SHIELD.layer]))).merged()
    name = f"{top.name}: spiral {spiral.device.name}"
    drawn = not (metal & marker).is_empty()
    if drawn != spiral.shielded:
        said = "shielded" if spiral.shielded else "unshielded"
        found = "holds" if drawn else "has no"
        raise ExtractionError(f"{name} {found} {kit.SHIELD.layer} under its marker, and its record says {said}")
    if not drawn:
        return

    # The shield's resistor goes to the net of the tap that its tie reaches, so a shield with no tie has no net.
    shield = metal.interacting(marker)
    taps = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[kit.DIFFUSION_LAYER]))) - marker
    if shield.count() != 1:
        raise ExtractionError(f"{name} has its shield in {shield.count()} pieces")
    if shield.interacting(taps).is_empty():
        raise ExtractionError(f"{name} has a shield that reaches no tap outside its marker, so the shield has no net")


def port_boxes(layout, cell, trans, kit):
    """The PCell's two pin boxes, which its port labels name."""
    geometry = kit.SPIRAL
    names = {}
    texts = cell.begin_shapes_rec(layout.layer(*kit.LAYERS[geometry.LABEL_LAYER]))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and shape.text_string in geometry.PORT_LABELS:
            names[shape.text_string] = texts.trans() * shape.text.trans.disp
        texts.next()

    ports = {}
    for name in geometry.PORT_LABELS:
        if name not in names:
            raise ExtractionError(f"spiral cell {cell.name} has no {name} text")
        for layer in (geometry.UNDERPASS_LAYER, geometry.TURN_LAYER):
            pins = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[f"{layer}.pin"])))
            boxes = [box for box in pins.each()
                     if box.bbox().contains(db.Point(names[name]))]
            if boxes:
                ports[name] = (layer, boxes[0].bbox().transformed(trans))
                break
        else:
            raise ExtractionError(f"spiral cell {cell.name} has no pin box under its {name} text")
    return ports


def strip_turns(layout, placed, kit):
    """Delete the turns inside each marker, keeping the pins that stand out of it."""
    geometry = kit.SPIRAL
    for cell_index in sorted({spiral.cell_index for spiral in placed}):
        cell = layout.cell(cell_index)
        marker = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[geometry.MARKER_LAYER])))
        if marker.is_empty():
            raise ExtractionError(f"spiral cell {cell.name} has no inductor marker")
        for name in (geometry.TURN_LAYER, geometry.VIA_LAYER, geometry.UNDERPASS_LAYER):
            layer = layout.layer(*kit.LAYERS[name])
            kept = db.Region(cell.shapes(layer)) - marker
            cell.shapes(layer).clear()
            cell.shapes(layer).insert(kept)


def label_ports(layout, top, placed, kit):
    """Name each spiral's port nets after the record, so that Magic's netlist carries them."""
    for spiral in placed:
        for name, terminal in zip(spiral.geometry.PORT_LABELS, ("p", "m")):
            layer, box = spiral.ports[name]
            text = layout.layer(*kit.LAYERS[f"{layer}.text"])
            top.shapes(text).insert(db.Text(spiral.device.terminals[terminal], db.Trans(box.center())))


MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice merge none
ext2spice subcircuit top on
ext2spice cthresh 0
{resistance}
ext2spice -o {cell}.spice
}} problem]}} {{ puts "Error: $problem"; quit -noprompt }} else {{ puts "\\nPEX FINISHED" }}
quit -noprompt
"""

WITH_RESISTANCE = """extresist simplify off
port makeall
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on"""

WITHOUT_RESISTANCE = """extract no resistance
port makeall
extract all"""


@dataclass
class MagicRun:
    """What Magic wrote for the top cell: its netlist, its .ext and, with resistance, its .res.ext."""
    netlist: str
    ext: str
    resistance: str = None


def run_magic(gds, cell, folder, resistance, kit):
    """Magic's flat netlist of the stripped copy, with C and, if asked, R, and the extraction files behind it."""
    script = MAGIC_SCRIPT.format(gds=gds, cell=cell, resistance=WITH_RESISTANCE if resistance else WITHOUT_RESISTANCE)
    path = Path(folder) / "extract.tcl"
    path.write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", kit.magic_rc(), str(path)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except FileNotFoundError:
        raise ExtractionError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic took over {MAGIC_TIMEOUT} s on {cell}") from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or "PEX FINISHED" not in log:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise ExtractionError(f"Magic failed on {cell}:\n{tail}")
    return read_magic(folder, cell, resistance)


def read_magic(folder, cell, resistance):
    names = {"netlist": f"{cell}.spice", "ext": f"{cell}.ext"}
    if resistance:
        names["resistance"] = f"{cell}.res.ext"
    texts = {}
    for key, name in names.items():
        path = Path(folder) / name
        if not path.is_file():
            raise ExtractionError(f"Magic wrote no {name} for {cell}")
        texts[key] = path.read_text()
    return MagicRun(**texts)


def magic_body(text, cell, kit):
    """Ports, transistor lines and other element lines of Magic's top subcircuit, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    start = [i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {cell.lower()} ") or line.lower() == f".subckt {cell.lower()}"]
    if len(start) != 1:
        raise ExtractionError(f"Magic's netlist holds no subcircuit {cell}")
    body, transistors = [], []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[start[0]].split()[2:], body, transistors
        if not line or line.startswith("*"):
            continue
        if line[0].upper() not in "XCR":
            raise ExtractionError(f"Magic's netlist of {cell} holds a line that pex can't place: {line}")
        if line[0].upper() == "X" and any(model in line.split() for model in kit.MOS_MODELS.values()):
            transistors.append(line)
        else:
            body.append(line)
    raise ExtractionError(f"Magic's netlist of {cell} has no .ends")


# Magic's transistors, one a finger

EXT_DEVICE = re.compile(r"^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s*(.*)$")
SUBNODE = re.compile(r"(?:\.[nt]\d+|#)$")


@dataclass
class Finger:
    """One transistor of Magic's netlist, with where its gate lies in the top cell (nm)."""
    line: str
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int
    l: int
    point: tuple

    @property
    def where(self):
        return f"({self.point[0] / 1000:g}, {self.point[1] / 1000:g}) um"


def length_nm(word, line):
    match = VALUE.match(word.lower())
    if not match or match.group(2) not in SCALE:
        raise ExtractionError(f"a length that pex can't read in Magic's line: {line}")
    return round(float(match.group(1)) * SCALE[match.group(2)] * 1e9)


def ext_unit(text, name):
    """Nanometres in one of Magic's length units, from the scale line of a .ext file."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["scale"] and len(words) == 4:
            # the third factor is in centimicrons
            return float(words[3]) * 10
    raise ExtractionError(f"Magic's {name} has no scale line")


def ext_devices(text, name, models):
    """Each transistor of a .ext file by its gate's lower left corner: its model, parameters and nodes."""
    unit = ext_unit(text, name)
    devices = {}
    for line in text.splitlines():
        match = EXT_DEVICE.match(line)
        if not match or match.group(1) not in models:
            continue
        words = re.findall(r'"[^"]*"|\S+', match.group(4))
        params = {}
        for word in words:
            if word.startswith('"'):
                break
            key, _, value = word.partition("=")
            params[key] = value
        nodes = [word.strip('"') for word in words if word.startswith('"')]
        if len(nodes) != 4:
            raise ExtractionError(f"Magic's {name} holds a transistor without bulk, gate and two diffusions: {line}")
        corner = (round(int(match.group(2)) * unit), round(int(match.group(3)) * unit))
        devices[corner] = {"model": match.group(1), "params": params, "nodes": nodes, "unit": unit}
    return devices


def magic_fingers(lines, run, kit):
    """Magic's transistor lines, each placed by the device of its .ext that has the same nodes and size.

    ext2spice writes no positions, so each line is paired with a device of the .ext files. Lines whose nodes and
    sizes are all equal are interchangeable, and they are paired in order.
    """
    models = set(kit.MOS_MODELS.values())
    sized = ext_devices(run.ext, ".ext", models)
    placed = ext_devices(run.resistance, ".res.ext", models) if run.resistance is not None else sized
    if set(placed) != set(sized):
        raise ExtractionError("Magic's .ext and .res.ext place their transistors differently")

    waiting = {}
    for corner, device in placed.items():
        size = sized[corner]
        unit = size["unit"]
        try:
            w, l = (round(int(size["params"][key]) * unit) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise ExtractionError(f"Magic's .ext gives the transistor at {corner} nm no whole w and l") from None
        bulk, gate, *diffusions = device["nodes"]
        # the corner is the gate's lower left, so its first unit square lies inside the gate
        point = (corner[0] + unit / 2, corner[1] + unit / 2)
        key = (device["model"], gate, bulk, frozenset(diffusions), w, l)
        waiting.setdefault(key, []).append(point)

    fingers = []
    for line in lines:
        words = line.split()
        model = next((word for word in words if word in models), None)
        if len(words) < 6 or words[5] != model:
            raise ExtractionError(f"a transistor line of Magic's that pex can't read: {line}")
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise ExtractionError(f"a transistor line of Magic's without w and l: {line}")
        w, l = length_nm(params["w"], line), length_nm(params["l"], line)
        name, drain, gate, source, bulk = words[:5]
        points = waiting.get((model, gate, bulk, frozenset((drain, source)), w, l))
        if not points:
            raise ExtractionError(f"Magic's transistor {name} has no device of the same nodes and size in its .ext")
        fingers.append(Finger(line, name, model, drain, gate, source, bulk, w, l, points.pop(0)))
    left = sum(len(points) for points in waiting.values())
    if left:
        raise ExtractionError(f"Magic's .ext holds {left} transistors more than its netlist")
    return fingers


# drawn devices

@dataclass
class Drawn:
    """A record device and the gates of its fingers in the top cell, in order along its row."""
    device: object
    gates: list
    fingers: list = None


def drawn_devices(layout, top, record, kit):
    """Each transistor of the record with its fingers' gates, found row by row in the cell of its instance.

    A row is one Activ region crossed by gates, and rows stack upwards in the instance's own frame. Each holds a
    dummy finger at either end and one record device between, as the mosfet and rf_mosfet primitives draw them:
    the instance's devices that are no dummies go to the rows from the bottom, and its dummies pairwise to the
    rows' ends.
    """
    models = set(kit.MOS_MODELS.values())
    transistors = [device for device in record.devices if device.model in models]
    active = layout.layer(*kit.LAYERS[kit.DIFFUSION_LAYER])
    poly = layout.layer(*kit.LAYERS[kit.GATE_LAYER])
    drawn = []
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        if not cell.name.startswith(top.name + "_"):
            continue
        name = cell.name[len(top.name) + 1:]
        devices = [device for device in transistors if device.name.startswith(name + "_")
                   and "_" not in device.name[len(name) + 1:]]
        if not devices:
            continue
        for device in devices:
            transistors.remove(device)

        diffusion = db.Region(cell.begin_shapes_rec(active)).merged()
        gates = (diffusion & db.Region(cell.begin_shapes_rec(poly))).merged()
        rows = sorted(diffusion.interacting(gates).each(), key=lambda row: (row.bbox().bottom, row.bbox().left))
        real = [device for device in devices if not device.dummy]
        dummies = [device for device in devices if device.dummy]
        if len(real) > len(rows):
            raise ExtractionError(f"{top.name}: device {real[len(rows)].name} has no row of fingers, as instance "
                                  f"{name} draws {len(rows)} rows for its {len(real)} devices")
        if len(real) < len(rows):
            raise ExtractionError(f"{top.name}: instance {name} draws {len(rows)} rows of fingers for its "
                                  f"{len(real)} devices {', '.join(device.name for device in real)}")
        if len(dummies) != 2 * len(rows):
            raise ExtractionError(f"{top.name}: instance {name} draws {len(rows)} rows of fingers, each with a dummy "
                                  f"at either end, and its record holds {len(dummies)} dummies")
        trans = inst.cplx_trans
        for index, row in enumerate(rows):
            fingers = sorted(gates.interacting(db.Region(row)).each(), key=lambda gate: gate.bbox().center().x)
            device = real[index]
            if len(fingers) != int(device.params["ng"]) + 2:
                raise ExtractionError(f"{top.name}: device {device.name} is drawn with {len(fingers) - 2} fingers "
                                      f"between its dummies, and its record says ng={int(device.params['ng'])}")
            fingers = [gate.transformed(trans) for gate in fingers]
            drawn += [Drawn(dummies[2 * index], fingers[:1]), Drawn(device, fingers[1:-1]),
                      Drawn(dummies[2 * index + 1], fingers[-1:])]

    if transistors:
        names = ", ".join(device.name for device in transistors)
        raise ExtractionError(f"{top.name}: no instance cell in the layout draws {names}")
    return drawn


def match_fingers(cell, drawn, fingers):
    """Give each drawn finger the one transistor of Magic's whose gate lies on it."""
    for item in drawn:
        item.fingers = [None] * len(item.gates)
    for finger in fingers:
        point = db.Point(*(round(value) for value in finger.point))
        places = [(item, index) for item in drawn for index, gate in enumerate(item.gates) if gate.inside(point)]
        if not places:
            raise ExtractionError(f"{cell}: Magic's transistor {finger.name} at {finger.where} lies on no finger "
                                  "of the record's devices")
        item, index = places[0]
        device = item.device
        if item.fingers[index] is not None:
            raise ExtractionError(f"{cell}: device {device.name} has two of Magic's transistors on its finger "
                                  f"{index + 1}, {item.fingers[index].name} and {finger.name}")
        width = round(device.params["w"] / device.params["ng"])
        if (finger.model, finger.w, finger.l) != (device.model, width, device.params["l"]):
            raise ExtractionError(f"{cell}: device {device.name} is {device.model} of {width} by "
                                  f"{device.params['l']} nm a finger, and Magic's {finger.name} on its finger "
                                  f"{index + 1} is {finger.model} of {finger.w} by {finger.l} nm")
        item.fingers[index] = finger
    for item in drawn:
        if None in item.fingers:
            index = item.fingers.index(None)
            raise ExtractionError(f"{cell}: device {item.device.name} has no transistor of Magic's on its finger "
                                  f"{index + 1} of {len(item.fingers)}")


def net_of(node):
    """Magic's net of a node, without the resistive sub-node's suffix."""
    return SUBNODE.sub("", node)


def terminal_nodes(cell, drawn):
    """Magic's node for each terminal of each finger, drain and source told apart by the nets they join.

    The record's nets are tied to Magic's nets through the gates, the bulks and the dummies, whose drain and source
    share one net, and through the names of labelled nets. A finger's drain is then the diffusion on the net of
    the record's drain.
    """
    every = {net_of(node) for item in drawn for finger in item.fingers
             for node in (finger.drain, finger.gate, finger.source, finger.bulk)}
    nets = {net: net for item in drawn for net in item.device.terminals.values() if net in every}
    owners = dict(nets)

    def bind(device, net, node):
        magic = net_of(node)
        if nets.setdefault(net, magic) != magic:
            raise ExtractionError(f"{cell}: device {device.name} has net {net} on Magic's nets {nets[net]} and {magic}")
        if owners.setdefault(magic, net) != net:
            raise ExtractionError(f"{cell}: device {device.name} has nets {owners[magic]} and {net} on Magic's one "
                                  f"net {magic}")

    nodes = {}
    for item in drawn:
        terminals = item.device.terminals
        for index, finger in enumerate(item.fingers):
            bind(item.device, terminals["g"], finger.gate)
            bind(item.device, terminals["b"], finger.bulk)
            if terminals["d"] == terminals["s"]:
                bind(item.device, terminals["d"], finger.drain)
                bind(item.device, terminals["s"], finger.source)
                nodes[item.device.name, index] = (finger.drain, finger.source)

    waiting = [(item, index) for item in drawn for index in range(len(item.fingers))
               if (item.device.name, index) not in nodes]
    while waiting:
        still = []
        for item, index in waiting:
            finger, device = item.fingers[index], item.device
            drain, source = device.terminals["d"], device.terminals["s"]
            pair = (finger.drain, finger.source)
            if drain in nets or source in nets:
                known, other = (drain, source) if drain in nets else (source, drain)
                hits = [node for node in pair if net_of(node) == nets[known]]
                if not hits:
                    raise ExtractionError(f"{cell}: Magic's {finger.name} on device {device.name} joins nets "
                                          f"{net_of(pair[0])} and {net_of(pair[1])}, and neither is Magic's net of "
                                          f"{known}, {nets[known]}")
                first = hits[0]
                second = pair[1] if first == pair[0] else pair[0]
                bind(device, known, first)
                bind(device, other, second)
                nodes[device.name, index] = (first, second) if known == drain else (second, first)
            else:
                still.append((item, index))
        if len(still) == len(waiting):
            item, _ = still[0]
            raise ExtractionError(f"{cell}: pex can't tell the drain of device {item.device.name} from its source, "
                                  "as neither net is known in Magic's netlist")
        waiting = still
    return nodes


def shared_node(nodes):
    # The fingers of one row may sit on different resistive sub-nodes of one net. The row takes the node that most
    # of its fingers share, and the first in the row's order among equals, so that Magic's R stays outside it.
    counts = Counter(nodes)
    return max(nodes, key=lambda node: counts[node])


def transistor_lines(cell, drawn, per_finger=False):
    """One instance a drawn device, or with per_finger Magic's own lines, each with the record's RF mode and
    pre_layout=0."""
    nodes = terminal_nodes(cell, drawn)
    lines = []
    for item in drawn:
        device = item.device
        rf = " rfmode=1" if device.params.get("rfmode") == 1 else ""
        if per_finger:
            lines += [f"{finger.line}{rf} pre_layout=0" for finger in item.fingers]
            continue
        pick = {
            "d": [nodes[device.name, index][0] for index in range(len(item.fingers))],
            "g": [finger.gate for finger in item.fingers],
            "s": [nodes[device.name, index][1] for index in range(len(item.fingers))],
            "b": [finger.bulk for finger in item.fingers],
        }
        terminals = {role: shared_node(pick[role]) for role in device.terminals}
        lines.append(device_line(replace(device, terminals=terminals, params={**device.params, "pre_layout": 0})))
    return lines


def check_resistors(cell, record, kit):
    """Refuse a bent resistor, which Magic writes as one straight length without its bends."""
    models = set(kit.RESISTOR_MODELS.values())
    for device in record.devices:
        if device.model in models and device.params.get("b", 0):
            raise ExtractionError(f"{cell}: resistor {device.name} has {device.params['b']} bends, and Magic writes "
                                  "a bent resistor as one straight length, which pex would keep")


def spiral_lines(placed, process):
    """Each spiral as its model with the shunt branches off, and those branches as plain elements."""
    lines = []
    for spiral in placed:
        device = spiral.device
        p, m, ground = (device.terminals[name] for name in ("p", "m", "sub"))
        names = spiral.geometry.PARAMETERS
        sizes = " ".join(f"{names[role]}={device.params[names[role]] / 1000:g}u"
                         for role in ("width", "space", "diameter"))
        sizes += f" {names['turns']}={int(device.params[names['turns']])}"
        lines += model_lines(device.name, (p, m, ground), spiral.spiral, sizes, spiral.shielded, process,
                             spiral.geometry.MODEL)
    return lines


def model_lines(name, nets, spiral, sizes, shielded, process, model):
    """One spiral's model line with its shunt branches off, and its oxide and substrate as plain elements."""
    p, m, ground = nets
    shield = " shield=1" if shielded else ""
    oxide = pi_model.oxide_capacitance(spiral, process, shielded=shielded)
    node = f"{name}_{'shield' if shielded else 'sub'}"
    lines = [f"X{name} {p} {m} {node} {model} {sizes}{shield} shunt=0",
             f"C{name}_p {p} {node} {oxide / 2:.6e}",
             f"C{name}_m {m} {node} {oxide / 2:.6e}"]

    # The shield's own path, which Magic also draws as VSS wiring that carries no current of its own.
    if shielded:
        resistance = pi_model.shield_resistance(spiral, process)
        coefficient = process.coefficient(process.shield_metal)
        lines.append(f"R{name}_shield {node} {ground} {resistance:.6e} tc1={coefficient:.6e}")
    else:
        resistance, capacitance = pi_model.substrate(spiral, process)
        lines += [f"R{name}_sub {node} {ground} {resistance:.6e}",
                  f"C{name}_sub {node} {ground} {capacitance:.6e}"]
    return lines


def coupling(placed, dbu, process):
    """Coupling coefficient of every pair of spirals, keyed by their port nets."""
    lines = ["# Coupling between the spirals of one cell, written by rfcells.pex; do not edit", ""]
    segments = [spiral.centre_lines(dbu) for spiral in placed]
    selves = [inductance.inductance(spiral.spiral, process) for spiral in placed]
    for i in range(len(placed)):
        for j in range(i + 1, len(placed)):
            mutual = inductance.mutual_inductance(segments[i], segments[j])
            k = mutual / (selves[i] * selves[j]) ** 0.5
            first, second = placed[i].device.terminals, placed[j].device.terminals
            lines += ["[[pair]]",
                      f'first = ["{first["p"]}", "{first["m"]}"]',
                      f'second = ["{second["p"]}", "{second["m"]}"]',
                      f"mutual_nh = {mutual * 1e9:.6g}",
                      f"k = {k:.6g}", ""]
    return "\n".join(lines)


def floating_reduced(body, others, ports):
    """Magic's capacitors with each node that only capacitors reach folded into the pairs of nets around it.

    Such a node, an isolated piece of metal, leaves ngspice's operating point singular, which held a transient of the
    first stage for over an hour, so its capacitors become the series pairs C1 C2 / (C1 + C2 + ...) between its
    neighbours.
    """
    def nodes(line):
        words = line.split()
        if words[0][0] in "Cc" or words[0][0] in "Rr":
            return words[1:3]
        return [word for word in words[1:] if "=" not in word][:-1]

    held = set(ports)
    for line in others + [line for line in body if line.split()[0][0] not in "Cc"]:
        held.update(nodes(line))
    kept, hanging = [], {}
    for line in body:
        words = line.split()
        if words[0][0] not in "Cc":
            kept.append(line)
            continue
        first, second = words[1:3]
        loose = [node for node in (first, second) if node not in held]
        if not loose:
            kept.append(line)
        elif len(loose) == 2:
            raise ExtractionError(f"Magic's capacitor joins two nodes that nothing else reaches: {line}")
        else:
            other = second if loose[0] == first else first
            hanging.setdefault(loose[0], []).append((other, farad(words[3], line)))
    for index, (node, neighbours) in enumerate(sorted(hanging.items())):
        total = sum(value for _, value in neighbours)
        pairs = [(a, b) for i, a in enumerate(neighbours) for b in neighbours[i + 1:] if a[0] != b[0]]
        for count, ((a, ca), (b, cb)) in enumerate(pairs):
            kept.append(f"Cfloat{index}_{count} {a} {b} {ca * cb / total:.6e}")
    return kept, len(hanging)


def extract(cell, build, ports, kit, resistance=True, fingers=False):
    """Write build/extracted/CELL.spice, or CELL.fingers.spice with Magic's own fingers, and CELL.coupling.toml."""
    build = Path(build)
    gds = build / "gds" / f"{cell}.gds"
    records = build / "records" / f"{cell}.json"
    for path in (gds, records):
        if not path.is_file():
            raise ExtractionError(f"{path} is missing, so build the cell first")
    record = Record.from_dict(json.loads(records.read_text()))

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds} holds no cell {cell}")
    placed = find_spirals(layout, top, record, kit)
    if not placed:
        raise ExtractionError(f"{cell} holds no spiral, so signoff's own extraction serves it")
    drawn = drawn_devices(layout, top, record, kit)
    check_resistors(cell, record, kit)
    strip_turns(layout, placed, kit)
    label_ports(layout, top, placed, kit)

    # Flatten the copy, because extresist splits only the nets of the cell it extracts and leaves the transistors
    # of a child cell on their nets' port nodes
    top.flatten(-1, True)

    out = build / "extracted"
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"pex_{cell}_") as folder:
        copy = Path(folder) / f"{cell}.gds"
        layout.write(str(copy))
        run = run_magic(copy, cell, folder, resistance, kit)
    magic_ports, body, transistors = magic_body(run.netlist, cell, kit)
    match_fingers(cell, drawn, magic_fingers(transistors, run, kit))
    devices = transistor_lines(cell, drawn, per_finger=fingers)

    nets = set(magic_ports) | {word for line in body + devices for word in line.split()[1:] if "=" not in word}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ExtractionError(f"Magic's netlist of {cell} has no net {', '.join(missing)}")
    for spiral in placed:
        ground = spiral.device.terminals["sub"]
        if ground not in nets:
            what = "shield" if spiral.shielded else "substrate"
            raise ExtractionError(f"Magic's netlist of {cell} has no {what} net {ground} for spiral {spiral.device.name}")

    process = Process.of(kit)
    form = ""
    if drawn:
        form = ", Magic's transistors one a finger" if fingers else ", transistors one instance a drawn device"
    text = [f"* {cell} extracted by rfcells.pex from {gds}: Magic on the wiring{form}, "
            "spirals from models/inductor2.lib",
            f".subckt {cell} {' '.join(ports)}"]
    spirals = spiral_lines(placed, process)
    body, folded = floating_reduced(body, devices + spirals, ports)
    if folded:
        text.append(f"* {folded} nodes that only capacitors reach folded into series pairs of their neighbours")
    text += devices
    text += body
    text += spirals
    text += [f".ends {cell}", ""]
    written = out / f"{cell}.fingers.spice" if fingers else out / f"{cell}.spice"
    written.write_text("\n".join(text))
    (out / f"{cell}.coupling.toml").write_text(coupling(placed, layout.dbu, process))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rfcells.pex", description=__doc__)
    parser.add_argument("--build", default="build")
    parser.add_argument("--capacitance-only", action="store_true", help="leave Magic's resistance extraction out")
    parser.add_argument("--fingers", action="store_true",
                        help="keep Magic's transistors one a finger, in build/extracted/CELL.fingers.spice")
    parser.add_argument("descriptions", nargs="+", help="designs/CELL.toml of cells that hold spirals")
    args = parser.parse_args(argv)

    from rfcells import description as reader
    status = 0
    for path in args.descriptions:
        try:
            desc = reader.read(path)
            written = extract(desc.name, args.build, desc.ports, kits.load(desc.kit),
                              resistance=not args.capacitance_only, fingers=args.fingers)
            print(f"extracted {desc.name}: {written}")
        except (ExtractionError, ValueError) as error:
            print(f"error: {path}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
