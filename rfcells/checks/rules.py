"""Wide-line spacing and latch-up tie distance on each built layout."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from rfcells import kit as kits

# Sides of the polygon that stands in for the LU.b circle. Its flats lie at most 1.5 nm inside the 20 um circle,
# so the check may fail a diffusion that close inside the distance but never passes one outside it.
CIRCLE_SIDES = 256


class RuleError(Exception):
    """A layout that the rules can't judge."""


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    what: str

    @property
    def order(self):
        return self.rule, self.layer, self.y, self.x

    def line(self, cell):
        return f"{cell}: {self.rule} on {self.layer} at ({self.x:.3f}, {self.y:.3f}) um: {self.what}"


def read(path):
    """The layout and its one top cell, which must hold shapes."""
    if not os.path.isfile(path):
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} can't be read as a layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} holds {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise RuleError(f"{path} holds no shapes")
    return layout, tops[0]


def layer_names(kit):
    names = {kit.DIFFUSION_LAYER, kit.P_IMPLANT_LAYER, kit.N_IMPLANT_BLOCK_LAYER, kit.N_WELL_LAYER,
             kit.P_WELL_BLOCK_LAYER}
    for entry in kit.WIDE_SPACING.values():
        names.update(entry["layers"])
        if "exempt" in entry:
            names.add(entry["exempt"])
    return sorted(names)


def flattened(layout, top, kit):
    regions = {}
    for name in layer_names(kit):
        index = layout.find_layer(*kit.LAYERS[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


class Units:
    """Database units of one layout, from the kit's nanometres."""

    def __init__(self, layout):
        self.dbu = layout.dbu

    def to_layout(self, nm):
        return round(nm * 1e-3 / self.dbu)

    def um(self, value):
        return value * self.dbu


def wide_spacing(regions, kit, units):
    found = []
    for rule, entry in kit.WIDE_SPACING.items():
        space = units.to_layout(kit.RULES[rule])
        half = units.to_layout(entry["width"] / 2)
        run = units.to_layout(entry["run"]) + 1
        for layer, name in entry["layers"].items():
            metal = regions[layer]
            lines = metal - regions[entry["exempt"]] if "exempt" in entry else metal

            # An opening by half the width keeps the parts of lines wider than the width.
            wide = lines.sized(-half).sized(half)

            # The separation check alone is the deck's. It doesn't report two wide lines that face each other,
            # because each wide edge lies on a metal edge that shields it, so the space check between the wide
            # parts adds them.
            pairs = metal.separation_check(wide, space, min_projection=run)
            pairs += wide.space_check(space, min_projection=run)

            places = set()
            for pair in pairs.each():
                centre = pair.bbox().center()
                if (centre.x, centre.y) in places:
                    continue
                places.add((centre.x, centre.y))
                found.append(Violation(
                    name, layer, units.um(centre.x), units.um(centre.y),
                    f"space {units.um(pair.distance()):.3f} um beside a line wider than {entry['width'] / 1000:g} "
                    f"um, least {kit.RULES[rule] / 1000:g} um"))
    return found


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                                round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
                       for step in range(CIRCLE_SIDES)])


def latch_up(regions, kit, units):
    """N+ diffusion in the p-well that lies further than LU.b from every substrate tie, piece by piece."""
    well = regions[kit.N_WELL_LAYER] + regions[kit.P_WELL_BLOCK_LAYER]
    diffusion = regions[kit.DIFFUSION_LAYER] - well
    p_implant = regions[kit.P_IMPLANT_LAYER]

    # derived as in the kit's deck
    n_plus = diffusion - p_implant - regions[kit.N_IMPLANT_BLOCK_LAYER]
    ties = diffusion & p_implant

    reach = ties.minkowski_sum(circle(units.to_layout(kit.RULES["LU.b"])))
    far = (n_plus - reach).merged()
    found = []
    for polygon in far.each():
        box = polygon.bbox()
        centre = box.center()
        found.append(Violation(
            "LU.b", kit.DIFFUSION_LAYER, units.um(centre.x), units.um(centre.y),
            f"N+ diffusion over {units.um(box.width()):.3f} x {units.um(box.height()):.3f} um lies further than "
            f"{kit.RULES['LU.b'] / 1000:g} um from a substrate tie"))
    return found


def judged(kit):
    """Every rule name that a layout is checked for."""
    names = [name for entry in kit.WIDE_SPACING.values() for name in entry["layers"].values()]
    return names + ["LU.b"]


def check(path, kit):
    """The top cell's name and its violations, sorted by rule, layer and place."""
    layout, top = read(path)
    regions = flattened(layout, top, kit)
    units = Units(layout)
    violations = wide_spacing(regions, kit, units) + latch_up(regions, kit, units)
    return top.name, sorted(violations, key=lambda violation: violation.order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rfcells.checks.rules",
                                     description="Check the wide-line spacing rules and LU.b on built layouts.")
    parser.add_argument("--kit", required=True, help="process kit, as a cell description names it")
    parser.add_argument("layouts", nargs="+", help="built layouts, build/gds/CELL.gds")
    arguments = parser.parse_args(argv)
    try:
        kit = kits.load(arguments.kit)
    except kits.KitError as error:
        parser.error(str(error))

    failed = 0
    for path in arguments.layouts:
        try:
            cell, violations = check(path, kit)
        except RuleError as error:
            print(error)
            failed += 1
            continue
        for violation in violations:
            print(violation.line(cell))
        if violations:
            failed += 1
        else:
            print(f"{cell}: pass ({', '.join(judged(kit))})")
    if failed:
        print(f"rules failed on {failed} of {len(arguments.layouts)} layouts")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
