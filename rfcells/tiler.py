"""Grid placement, routes between instances and port labels."""

import klayout.db as db

from rfcells.cells import PRIMITIVES
from rfcells.cells.geometry import Drawing, edges
from rfcells.parameters import SizeError
from rfcells.record import Device, Pin, Record
from rfcells.routing import Router, RoutingError

# quarter turns, then mirror
ROTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
             "MX": (0, True), "MY": (2, True)}


class TilerError(RuntimeError):
    pass


def placement(cell, slot, orientation, grid):
    """Transformation that puts the cell's lower left corner on its grid slot."""
    rotation, mirror = ROTATIONS[orientation]
    corner = cell.bbox().transformed(db.Trans(rotation, mirror, 0, 0)).p1
    return db.Trans(rotation, mirror, slot[0] * grid[0] - corner.x, slot[1] * grid[1] - corner.y)


def moved(pin_box, trans):
    return edges(db.Box(*pin_box).transformed(trans))


def check_net(kit, net, pins):
    """The net's layer, width and pins, before any metal is drawn."""
    if net.layer in kit.RF_ROUTING_LAYERS:
        layers = (net.layer,)
    elif net.layer in kit.ROUTING_PAIRS:
        if net.waypoints:
            raise TilerError(f"net {net.name} gives waypoints on {net.layer}, and only an RF net on "
                             f"{' or '.join(kit.RF_ROUTING_LAYERS)} takes them")
        layers = (net.layer, kit.ROUTING_PAIRS[net.layer])
    else:
        known = ", ".join((*kit.ROUTING_PAIRS, *kit.RF_ROUTING_LAYERS))
        raise TilerError(f"net {net.name} asks for {net.layer}, and the tiler routes on {known}")
    for layer in layers:
        least = kit.METALS[layer].width
        if net.width < least:
            raise TilerError(f"net {net.name} asks for a {net.width} nm route, under the {least} nm least width "
                             f"of {layer}")
    if net.width % kit.GRID:
        raise TilerError(f"net {net.name} asks for a {net.width} nm route, off the {kit.GRID} nm grid")
    for name, pin in pins.items():
        if pin.name != net.name:
            raise TilerError(f"net {net.name} joins pin {name}, which carries net {pin.name}")


def label(drawing, top, pin):
    shape = db.Box(*pin.box)
    text = db.Text(pin.name, db.Trans(shape.center()))
    drawing.box(top, f"{pin.layer}.pin", shape)
    top.shapes(drawing.layer(f"{pin.layer}.pin")).insert(text)
    top.shapes(drawing.layer(f"{pin.layer}.text")).insert(text)


def build(layout, kit, description):
    drawing = Drawing(layout, kit)
    top = layout.create_cell(description.name)
    router = Router(drawing, top)
    devices = []
    pins = {}
    owners = {}
    ring = None
    ring_net = None

    # place instances
    for inst in description.instances:
        try:
            record = PRIMITIVES[inst.primitive].build(layout, kit, f"{description.name}_{inst.name}", inst.parameters)
        except SizeError as error:
            raise TilerError(f"{description.path}: instance {inst.name}: {error}") from None
        trans = placement(record.cell, inst.slot, inst.orientation, kit.PLACEMENT_GRID)
        placed = record.cell.bbox().transformed(trans)
        for other, instance in owners.items():
            if placed.overlaps(instance.bbox()):
                raise TilerError(f"{description.path}: instances {other} and {inst.name} overlap")
        owners[inst.name] = top.insert(db.CellInstArray(record.cell.cell_index(), trans))
        router.add_instance(inst.name, owners[inst.name])
        for device in record.devices:
            terminals = {key: inst.pins.get(net, f"{inst.name}_{net}") for key, net in device.terminals.items()}
            devices.append(Device(f"{inst.name}_{device.name}", device.model, terminals, dict(device.params), device.dummy))
        for pin in record.pins:
            pins[f"{inst.name}.{pin.name}"] = Pin(inst.pins[pin.name], pin.layer, moved(pin.box, trans))
        if record.ring:
            ring = record.ring
            ring_net = inst.pins.get(record.ring_net, record.ring_net)

    # routes
    for net in description.nets:
        missing = [name for name in net.pins if name not in pins]
        if missing:
            raise TilerError(f"{description.path}: net {net.name} names no pin {', '.join(missing)}")
        joined = {name: pins[name] for name in net.pins}
        try:
            check_net(kit, net, joined)
            if net.layer in kit.RF_ROUTING_LAYERS:
                router.path(net, joined)
            else:
                router.route(net, joined)
        except (TilerError, RoutingError) as error:
            raise TilerError(f"{description.path}: {error}") from None

    # port labels
    ports = []
    for port in description.ports:
        candidates = [pin for pin in pins.values() if pin.name == port]
        if not candidates:
            raise TilerError(f"{description.path}: port {port} is on no pin")
        ports.append(candidates[0])
        label(drawing, top, candidates[0])
    return Record(cell=top, pins=ports, devices=devices, ring=ring, ring_net=ring_net)
