"""The primitives, by the name that a description gives."""

from rfcells.cells import current_mirror, mim_array, mosfet

PRIMITIVES = {
    "mosfet": mosfet,
    "current_mirror": current_mirror,
    "mim_array": mim_array,
}
