"""Multi-finger sg13_lv_nmos and sg13_lv_pmos from the SG13_dev PCells.

One PCell row carries the real fingers and a dummy finger at each end. Our own
layers add the gate bar, the dummies' gate ties, Metal2 straps for the
source and drain strips and the guard ring.
"""

import klayout.db as db

from rfcells.cells import guard_ring
from rfcells.cells.geometry import box, cut_array, cut_row, layer, snap_down
from rfcells.kit import sg13g2 as kit
from rfcells.record import Device, Pin, Record

R = kit.RULES
CONT = R["Cnt.a"]
GATE_TO_CONT = R["Cnt.f"]
VIA = R["V1.a"]
VIA_SPACE = R["V1.b"]
VIA_END = R["V1.c1"]
BAND_SPACE = R["M2.e"]
BAND_MIN = VIA + 2 * VIA_END
STRIP_WIDE = VIA + 2 * R["V1.c"]

# gate bar above the Activ and dummy gate pads below it
BAR_POLY = (175, 475)
BAR_METAL = (180, 470)
PAD_POLY = (-460, -160)
PAD_METAL = (-440, -180)
PAD_HALF = 150
PAD_METAL_HALF = 130
RISER_HALF = 145
CORE_MARGIN = 300


def um(nm):
    return f"{nm / 1000:.3f}u".replace(".000u", "u")


def check_sizes(finger_width, length, fingers):
    if length < kit.MIN_LENGTH or length % 10:
        raise ValueError(f"gate length {length} nm must be at least {kit.MIN_LENGTH} nm on a 10 nm grid")
    if finger_width < 1000 or finger_width % 10:
        raise ValueError(f"finger width {finger_width} nm must be at least 1000 nm on a 10 nm grid, so that two strap bands fit")
    if fingers < 1:
        raise ValueError("a device needs at least one finger")


def pitch(length):
    return CONT + 2 * GATE_TO_CONT + length


def strip_x(k, length):
    left = R["Cnt.c"] + k * pitch(length)
    return left, left + CONT


def gate_x(j, length):
    left = R["Cnt.c"] + CONT + GATE_TO_CONT + j * pitch(length)
    return left, left + length


def bands(finger_width, nets):
    """Metal2 strap bands inside the Activ, first net on top."""
    count = len(nets)
    height = snap_down((finger_width - (count - 1) * BAND_SPACE) / count)
    if height < BAND_MIN:
        raise ValueError(f"finger width {finger_width} nm is too narrow for {count} strap bands")
    result = {}
    top = finger_width
    for net in nets:
        result[net] = (top - height, top)
        top -= height + BAND_SPACE
    return result


def finger_row(layout, name, polarity, finger_width, length, strip_nets, gate_net, bulk, devices, band_order=None):
    """Draw one row; strip_nets holds the real fingers' strips (fingers + 1 of them)."""
    fingers = len(strip_nets) - 1
    check_sizes(finger_width, length, fingers)
    if polarity not in kit.MOS_PCELLS:
        raise ValueError(f"polarity must be nmos or pmos, not {polarity}")
    cell = layout.create_cell(name)

    # PCell row with one dummy finger at each end
    total = fingers + 2
    pcell = layout.create_cell(kit.MOS_PCELLS[polarity], kit.PCELL_LIBRARY,
                               {"w": um(finger_width * total), "l": um(length), "ng": str(total)})
    if pcell is None:
        raise RuntimeError(f"PCell {kit.MOS_PCELLS[polarity]} not found; run inside klayout with the kit's KLAYOUT_PATH")
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans())).flatten()

    # the PCell's pin shapes name its own S and D order, which the strips don't keep
    for pin_layer in ("Metal1.pin", "GatPoly.pin"):
        cell.shapes(layer(layout, pin_layer)).clear()

    strips = [strip_nets[0]] + list(strip_nets) + [strip_nets[-1]]
    order = band_order or list(dict.fromkeys(([gate_net] if gate_net in strips else []) + strips))
    band = bands(finger_width, order)

    # strips to their bands
    for k, net in enumerate(strips):
        left, right = strip_x(k, length)
        centre = (left + right) // 2
        bottom, top = band[net]
        box(layout, cell, "Metal1", centre - STRIP_WIDE // 2, bottom, centre + STRIP_WIDE // 2, top)
        for y in cut_row(bottom, top, VIA, VIA_SPACE, VIA_END):
            box(layout, cell, "Via1", centre - VIA // 2, y, centre + VIA // 2, y + VIA)

    # gate bar over the real fingers
    bar_left = gate_x(1, length)[0]
    bar_right = gate_x(fingers, length)[1]
    box(layout, cell, "GatPoly", bar_left, finger_width + BAR_POLY[0], bar_right, finger_width + BAR_POLY[1])
    box(layout, cell, "Metal1", bar_left, finger_width + BAR_METAL[0], bar_right, finger_width + BAR_METAL[1])
    contact_bottom = finger_width + BAR_METAL[0] + (BAR_METAL[1] - BAR_METAL[0] - CONT) // 2
    for x in cut_row(bar_left, bar_right, CONT, R["Cnt.b"], R["Cnt.d"]):
        box(layout, cell, "Cont", x, contact_bottom, x + CONT, contact_bottom + CONT)
    gate_bar = (bar_left, finger_width + BAR_METAL[0], bar_right, finger_width + BAR_METAL[1])

    # dummy gate pads
    pads = []
    for j in (0, total - 1):
        left, right = gate_x(j, length)
        centre = (left + right) // 2
        box(layout, cell, "GatPoly", centre - PAD_HALF, PAD_POLY[0], centre + PAD_HALF, PAD_POLY[1])
        box(layout, cell, "Cont", centre - CONT // 2, -390, centre + CONT // 2, -390 + CONT)
        pads.append(centre)

    # core outline and ring
    row_right = strip_x(total, length)[1] + R["Cnt.c"]
    core = db.Box(0, PAD_POLY[0], row_right, finger_width + BAR_POLY[1])
    if polarity == "pmos":
        implant = core.enlarged(db.Vector(R["pSD.d"], R["pSD.d"]))
        box(layout, cell, "pSD", implant.left, implant.bottom, implant.right, implant.top)
        core = implant
    inner = (core.left - CORE_MARGIN, core.bottom - CORE_MARGIN, core.right + CORE_MARGIN, core.top + CORE_MARGIN)
    tap = "ptap" if polarity == "nmos" else "ntap"
    outer, ring = guard_ring.draw(layout, cell, inner, tap)

    # dummy gates tied to the ring
    for centre in pads:
        box(layout, cell, "Metal1", centre - PAD_METAL_HALF, inner[1], centre + PAD_METAL_HALF, PAD_METAL[1])

    # gate to its own band where the device is diode-connected
    if gate_net in band:
        bottom, top = band[gate_net]
        for x in cut_row(bar_left, bar_right, 2 * RISER_HALF, 4 * pitch(length), 0):
            box(layout, cell, "Metal2", x, bottom, x + 2 * RISER_HALF, gate_bar[3])
            box(layout, cell, "Via1", x + RISER_HALF - VIA // 2, gate_bar[1] + (gate_bar[3] - gate_bar[1] - VIA) // 2,
                x + RISER_HALF + VIA // 2, gate_bar[1] + (gate_bar[3] - gate_bar[1] + VIA) // 2)

    # bands across the cell, tied to the ring where they carry the bulk
    pins = []
    for net, (bottom, top) in band.items():
        box(layout, cell, "Metal2", outer[0], bottom, outer[2], top)
        pins.append(Pin(net, "Metal2", (outer[0], bottom, outer[2], top)))
        if net == bulk:
            for side in ("left", "right"):
                left, _, right, _ = ring[side]
                cut_array(layout, cell, "Via1", (left, bottom, right, top), VIA, VIA_SPACE, R["V1.c"])
    if gate_net not in band:
        pins.append(Pin(gate_net, "Metal1", gate_bar))
    if bulk not in band:
        pins.append(Pin(bulk, "Metal1", ring["bottom"]))

    dummy_net = strips[0]
    devices = list(devices)
    model = kit.MOS_MODELS[polarity]
    for index, net in enumerate((strips[0], strips[-1])):
        devices.append(Device(f"D{index}", model, {"d": net, "g": bulk, "s": net, "b": bulk},
                              {"w": finger_width, "l": length, "ng": 1}, dummy=True))
    width = outer[2] - outer[0]
    height = outer[3] - outer[1]
    return Record(cell=cell, pins=pins, devices=devices, ring=(width, height), ring_net=bulk)


def build(layout, name, params):
    """One multi-finger device with terminals D, G, S and B."""
    polarity = params["type"]
    fingers = int(params["fingers"])
    finger_width = int(round(params["w"] * 1000))
    length = int(round(params["l"] * 1000))
    if fingers % 2:
        raise ValueError("an odd finger count leaves the source on one end only; use an even count")
    strips = ["S" if k % 2 == 0 else "D" for k in range(fingers + 1)]
    device = Device("M0", kit.MOS_MODELS[polarity], {"d": "D", "g": "G", "s": "S", "b": "B"},
                    {"w": finger_width * fingers, "l": length, "ng": fingers})
    return finger_row(layout, name, polarity, finger_width, length, strips, "G", "B", [device],
                      band_order=["D", "S"])
