"""1:N nmos current mirror from two-finger units in common-centroid order."""

from rfcells.cells.mosfet import finger_row
from rfcells.kit import sg13g2 as kit
from rfcells.record import Device


def centroid_order(reference, output):
    """Unit order in one row, 'A' for the reference and 'B' for the output, symmetric about the middle."""
    total = reference + output
    if reference < 1 or output < 1:
        raise ValueError("a mirror needs at least one unit on each side")
    if reference % 2 and total % 2 == 0:
        raise ValueError(f"{reference} reference units in {total} slots have no common centroid")
    order = ["B"] * total
    half = total // 2
    pairs = reference // 2
    for i in range(pairs):
        slot = int((i + 0.5) * half / pairs)
        order[slot] = "A"
        order[total - 1 - slot] = "A"
    if reference % 2:
        order[half] = "A"
    return order


def build(layout, name, params):
    """Terminals IN (reference drain and all gates), OUT and VSS."""
    finger_width = int(round(params["w"] * 1000))
    length = int(round(params["l"] * 1000))
    reference = int(params["reference_units"])
    ratio = int(params["ratio"])
    order = centroid_order(reference, reference * ratio)
    model = kit.MOS_MODELS["nmos"]

    strips = []
    devices = []
    for index, side in enumerate(order):
        drain = "IN" if side == "A" else "OUT"
        strips += ["VSS", drain]
        devices.append(Device(f"U{index}", model, {"d": drain, "g": "IN", "s": "VSS", "b": "VSS"},
                              {"w": 2 * finger_width, "l": length, "ng": 2}))
    strips.append("VSS")
    return finger_row(layout, name, "nmos", finger_width, length, strips, "IN", "VSS", devices,
                      band_order=["IN", "OUT", "VSS"])
