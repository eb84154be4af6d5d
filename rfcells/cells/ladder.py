"""A tapped row of equal rppd or rsil units, the resistor ladder of a flash converter."""

from rfcells.cells import resistor
from rfcells.cells.resistor import UnitRow
from rfcells.parameters import Parameter, SizeError

# the resistor row's unit parameters, its unit count given by the taps
PARAMETERS = (
    *(parameter for parameter in resistor.PARAMETERS if parameter.name != "units"),
    Parameter("taps", int, about="taps between the ends, one fewer than the units"),
)
GUARD_RING = True
END_DUMMIES = True


def tap_names(taps):
    return [f"T{index}" for index in range(1, taps + 1)]


def terminals(parameters):
    return ("TOP", "BOTTOM", *tap_names(parameters["taps"]), "B")


def build(layout, kit, name, params):
    taps = params["taps"]
    if taps < 1:
        raise SizeError("taps", f"is {taps}, and a ladder needs at least 1")

    # T1 sits one unit above BOTTOM
    nodes = ["BOTTOM", *tap_names(taps), "TOP"]
    row = UnitRow(kit=kit, kind=params["kind"], width=params["w"], length=params["l"], bends=params["bends"],
                  nodes=nodes, bulk="B", taps=nodes)
    return row.draw(layout, name)
