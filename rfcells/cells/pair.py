"""Rows of two-finger units for the matched pairs, device A and device B side by side."""

from rfcells.cells.mosfet import FingerRow
from rfcells.parameters import Parameter, SizeError
from rfcells.record import Device

TERMINALS = ("DA", "DB", "GA", "GB", "S", "B")
PARAMETERS = (
    Parameter("type", str, choices=("nmos", "pmos"), about="polarity"),
    Parameter("w", float, "um", about="width of one finger"),
    Parameter("l", float, "um", about="gate length"),
    Parameter("fingers", int, about="real fingers of each device, in two-finger units"),
)
BANDS = ["DA", "DB", "S"]


def units(params, multiple):
    """Two-finger units of each device, refused unless the fingers come in the given multiple."""
    fingers = params["fingers"]
    if params["type"] not in ("nmos", "pmos"):
        raise SizeError("type", f"must be nmos or pmos, not {params['type']}")
    if fingers % multiple:
        raise SizeError("fingers", f"is {fingers}, and this order needs a multiple of {multiple}")
    return fingers // 2


def unit_row(kit, params, order, first_unit=0, first_dummy=0):
    """A finger row in the given unit order, A's gates on the bar above and B's on the bar below."""
    model = kit.MOS_MODELS.get(params["type"])
    strips = []
    gates = []
    devices = []
    for index, side in enumerate(order, start=first_unit):
        strips += ["S", f"D{side}"]
        gates += [f"G{side}"] * 2
        devices.append(Device(f"U{index}", model, {"d": f"D{side}", "g": f"G{side}", "s": "S", "b": "B"},
                              {"w": 2 * params["w"], "l": params["l"], "ng": 2}))
    strips.append("S")
    return FingerRow(kit=kit, polarity=params["type"], finger_width=params["w"], length=params["l"], strips=strips,
                     gate="GA", gates=gates, bulk="B", devices=devices, bands=BANDS, first_dummy=first_dummy)
