"""The primitives, by the name that a description gives."""

from rfcells.cells import current_mirror, mosfet, resistor

PRIMITIVES = {
    "mosfet": mosfet,
    "current_mirror": current_mirror,
    "resistor": resistor,
}
