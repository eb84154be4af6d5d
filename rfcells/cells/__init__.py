"""The primitives, by the name that a description gives."""

from rfcells.cells import (common_centroid_pair, current_mirror, interdigitated_pair, ladder, mim_array, mosfet,
                           resistor, rf_mosfet, spiral)

PRIMITIVES = {
    "mosfet": mosfet,
    "rf_mosfet": rf_mosfet,
    "current_mirror": current_mirror,
    "interdigitated_pair": interdigitated_pair,
    "common_centroid_pair": common_centroid_pair,
    "mim_array": mim_array,
    "resistor": resistor,
    "ladder": ladder,
    "spiral": spiral,
}
