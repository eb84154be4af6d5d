"""Cell description reader: a TOML file in designs/ checked field by field."""

import tomllib
from dataclasses import dataclass, field

ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")
LAYERS = ("Metal1", "Metal2", "Metal3", "TopMetal1", "TopMetal2")

# primitive: its terminals and its parameters with their types
PRIMITIVES = {
    "mosfet": {
        "terminals": ("D", "G", "S", "B"),
        "parameters": {"type": str, "w": float, "l": float, "fingers": int},
        "choices": {"type": ("nmos", "pmos")},
    },
    "current_mirror": {
        "terminals": ("IN", "OUT", "VSS"),
        "parameters": {"w": float, "l": float, "reference_units": int, "ratio": int},
        "choices": {},
    },
}


class DescriptionError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    primitive: str
    slot: tuple
    orientation: str
    parameters: dict
    pins: dict


@dataclass
class Net:
    name: str
    pins: list
    layer: str = "Metal2"
    width: float = 0.5


@dataclass
class Description:
    path: str
    name: str
    kit: str
    ports: list
    instances: list
    nets: list = field(default_factory=list)


def read(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such description") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: not valid TOML ({error})") from None
    return parse(data, path)


def parse(data, path):
    def fail(where, message):
        raise DescriptionError(f"{path}: {where}: {message}")

    def need(table, key, kind, where):
        if key not in table:
            fail(where, f"missing field '{key}'")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            fail(f"{where}.{key}", f"expected {kind.__name__}, got {value!r}")
        return value

    cell = need(data, "cell", dict, "top")
    name = need(cell, "name", str, "cell")
    kit = need(cell, "kit", str, "cell")
    ports = need(cell, "ports", list, "cell")
    for port in ports:
        if not isinstance(port, str) or not port:
            fail("cell.ports", f"expected net names, got {port!r}")

    instances = []
    for index, table in enumerate(need(data, "instance", list, "top")):
        where = f"instance[{index}]"
        if not isinstance(table, dict):
            fail(where, "expected a table")
        label = need(table, "name", str, where)
        where = f"instance {label}"
        primitive = need(table, "primitive", str, where)
        if primitive not in PRIMITIVES:
            fail(f"{where}.primitive", f"unknown primitive '{primitive}'")
        spec = PRIMITIVES[primitive]
        slot = need(table, "slot", list, where)
        if len(slot) != 2 or not all(isinstance(v, int) and not isinstance(v, bool) for v in slot):
            fail(f"{where}.slot", f"expected two whole grid steps, got {slot!r}")
        orientation = table.get("orientation", "R0")
        if orientation not in ORIENTATIONS:
            fail(f"{where}.orientation", f"expected one of {', '.join(ORIENTATIONS)}, got {orientation!r}")
        given = need(table, "parameters", dict, where)
        parameters = {}
        for key, kind in spec["parameters"].items():
            parameters[key] = need(given, key, kind, f"{where}.parameters")
            choices = spec["choices"].get(key)
            if choices and parameters[key] not in choices:
                fail(f"{where}.parameters.{key}", f"expected one of {', '.join(choices)}, got {parameters[key]!r}")
            if kind in (int, float) and parameters[key] <= 0:
                fail(f"{where}.parameters.{key}", f"must be positive, got {parameters[key]!r}")
        for key in given:
            if key not in spec["parameters"]:
                fail(f"{where}.parameters.{key}", "unknown parameter")
        pins = need(table, "pins", dict, where)
        for terminal in spec["terminals"]:
            net = need(pins, terminal, str, f"{where}.pins")
            if not net:
                fail(f"{where}.pins.{terminal}", "empty net name")
        for terminal in pins:
            if terminal not in spec["terminals"]:
                fail(f"{where}.pins.{terminal}", f"{primitive} has no terminal {terminal}")
        instances.append(Instance(label, primitive, tuple(slot), orientation, parameters, dict(pins)))
    if not instances:
        fail("instance", "a cell needs at least one instance")
    names = [inst.name for inst in instances]
    if len(set(names)) != len(names):
        fail("instance", "instance names repeat")

    nets = []
    for index, table in enumerate(data.get("net", [])):
        where = f"net[{index}]"
        label = need(table, "name", str, where)
        pins = need(table, "pins", list, f"net {label}")
        layer = table.get("layer", "Metal2")
        if layer not in LAYERS:
            fail(f"net {label}.layer", f"expected one of {', '.join(LAYERS)}, got {layer!r}")
        width = need(table, "width", float, f"net {label}") if "width" in table else 0.5
        for pin in pins:
            if not isinstance(pin, str) or "." not in pin or pin.split(".")[0] not in names:
                fail(f"net {label}.pins", f"expected INSTANCE.TERMINAL, got {pin!r}")
        nets.append(Net(label, list(pins), layer, width))

    wired = {net for inst in instances for net in inst.pins.values()}
    for port in ports:
        if port not in wired:
            fail("cell.ports", f"port {port} is on no instance pin")
    return Description(path, name, kit, list(ports), instances, nets)
