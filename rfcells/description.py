"""Reader of cell descriptions, TOML files in designs/ checked field by field."""

import tomllib
from dataclasses import dataclass, field

from rfcells.cells import PRIMITIVES

ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY")
FIELDS = {
    "top": ("cell", "instance", "net"),
    "cell": ("name", "kit", "ports", "layout"),
    "instance": ("name", "primitive", "slot", "orientation", "parameters", "pins"),
    "net": ("name", "pins", "layer", "width", "waypoints"),
}
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class DescriptionError(ValueError):
    pass


def terminals(module, parameters):
    """A primitive's terminals, which a module with terminals(parameters) sets by its parameters."""
    if hasattr(module, "terminals"):
        return tuple(module.terminals(parameters))
    return module.TERMINALS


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
    width: int = 500
    waypoints: list = field(default_factory=list)  # nm


@dataclass
class Description:
    path: str
    name: str
    kit: str
    ports: list
    instances: list
    nets: list = field(default_factory=list)
    layout: bool = True  # false for a block whose build writes only its netlist and record


class Reader:
    """Field checks that name the file and the field of every failure."""

    def __init__(self, path):
        self.path = path

    def fail(self, where, message):
        raise DescriptionError(f"{self.path}: {where}: {message}")

    def known(self, table, kind, where):
        for key in table:
            if key not in FIELDS[kind]:
                self.fail(f"{where}.{key}" if where != "top" else key, "unknown field")

    def need(self, table, key, kind, where):
        if key not in table:
            self.fail(where, f"missing field '{key}'")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or (isinstance(value, bool) and kind is not bool):
            self.fail(f"{where}.{key}", f"expected {kind.__name__}, got {value!r}")
        return value

    def parameter(self, parameter, given, where):
        """One parameter, with micrometres turned into whole nanometres."""
        if parameter.name not in given and parameter.default is not None:
            return parameter.default
        value = self.need(given, parameter.name, parameter.kind, where)
        where = f"{where}.{parameter.name}"
        if parameter.choices and value not in parameter.choices:
            self.fail(where, f"expected one of {', '.join(parameter.choices)}, got {value!r}")
        if parameter.kind in (int, float):
            if parameter.least is None and value <= 0:
                self.fail(where, f"must be positive, got {value!r}")
            if parameter.least is not None and value < parameter.least:
                self.fail(where, f"must be at least {parameter.least}, got {value!r}")
        if parameter.unit == "um":
            value = self.nanometres(value, where)
        return value

    def nanometres(self, micrometres, where):
        nm = round(micrometres * 1000)
        if abs(nm - micrometres * 1000) > 1e-6:
            self.fail(where, f"{micrometres!r} um is not a whole number of nanometres")
        return nm

    def instance(self, table, index):
        where = f"instance[{index}]"
        if not isinstance(table, dict):
            self.fail(where, "expected a table")
        label = self.need(table, "name", str, where)
        where = f"instance {label}"
        self.known(table, "instance", where)
        primitive = self.need(table, "primitive", str, where)
        if primitive not in PRIMITIVES:
            self.fail(f"{where}.primitive", f"unknown primitive '{primitive}'")
        cell = PRIMITIVES[primitive]

        slot = self.need(table, "slot", list, where)
        if len(slot) != 2 or not all(isinstance(v, int) and not isinstance(v, bool) for v in slot):
            self.fail(f"{where}.slot", f"expected two whole grid steps, got {slot!r}")
        orientation = table.get("orientation", "R0")
        if orientation not in ORIENTATIONS:
            self.fail(f"{where}.orientation", f"expected one of {', '.join(ORIENTATIONS)}, got {orientation!r}")

        given = self.need(table, "parameters", dict, where)
        parameters = {p.name: self.parameter(p, given, f"{where}.parameters") for p in cell.PARAMETERS}
        for key in given:
            if key not in parameters:
                self.fail(f"{where}.parameters.{key}", "unknown parameter")

        pins = self.need(table, "pins", dict, where)
        names = terminals(cell, parameters)
        for terminal in names:
            if not self.need(pins, terminal, str, f"{where}.pins"):
                self.fail(f"{where}.pins.{terminal}", "empty net name")
        for terminal in pins:
            if terminal not in names:
                self.fail(f"{where}.pins.{terminal}", f"{primitive} has no terminal {terminal}")
        return Instance(label, primitive, tuple(slot), orientation, parameters, dict(pins))

    def net(self, table, index, names):
        if not isinstance(table, dict):
            self.fail(f"net[{index}]", "expected a table")
        label = self.need(table, "name", str, f"net[{index}]")
        where = f"net {label}"
        self.known(table, "net", where)
        pins = self.need(table, "pins", list, where)
        layer = table.get("layer", "Metal2")
        if layer not in LAYERS:
            self.fail(f"{where}.layer", f"expected one of {', '.join(LAYERS)}, got {layer!r}")
        width = self.nanometres(self.need(table, "width", float, where), f"{where}.width") if "width" in table else 500
        for pin in pins:
            if not isinstance(pin, str) or "." not in pin or pin.split(".")[0] not in names:
                self.fail(f"{where}.pins", f"expected INSTANCE.TERMINAL, got {pin!r}")
        waypoints = []
        points = self.need(table, "waypoints", list, where) if "waypoints" in table else []
        for point in points:
            numbers = isinstance(point, list) and len(point) == 2 and all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)
            if not numbers:
                self.fail(f"{where}.waypoints", f"expected points [x, y] in um, got {point!r}")
            waypoints.append(tuple(self.nanometres(value, f"{where}.waypoints") for value in point))
        return Net(label, list(pins), layer, width, waypoints)

    def description(self, data):
        self.known(data, "top", "top")
        cell = self.need(data, "cell", dict, "top")
        self.known(cell, "cell", "cell")
        name = self.need(cell, "name", str, "cell")
        kit = self.need(cell, "kit", str, "cell")
        ports = self.need(cell, "ports", list, "cell")
        layout = self.need(cell, "layout", bool, "cell") if "layout" in cell else True
        for port in ports:
            if not isinstance(port, str) or not port:
                self.fail("cell.ports", f"expected net names, got {port!r}")

        instances = [self.instance(table, index) for index, table in enumerate(self.need(data, "instance", list, "top"))]
        if not instances:
            self.fail("instance", "a cell needs at least one instance")
        names = [instance.name for instance in instances]
        if len(set(names)) != len(names):
            self.fail("instance", "instance names repeat")

        nets = [self.net(table, index, names) for index, table in enumerate(data.get("net", []))]
        wired = {net for instance in instances for net in instance.pins.values()}
        for port in ports:
            if port not in wired:
                self.fail("cell.ports", f"port {port} is on no instance pin")
        return Description(self.path, name, kit, list(ports), instances, nets, layout)


def read(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DescriptionError(f"{path}: no such description") from None
    except tomllib.TOMLDecodeError as error:
        raise DescriptionError(f"{path}: not valid TOML ({error})") from None
    return Reader(path).description(data)
