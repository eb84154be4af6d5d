"""Small layouts for the rule script's tests, written as they run or by `python layouts.py FOLDER`."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rfcells.kit import sg13g2

GRID = sg13g2.GRID

# least line width on each layer, for the narrow line beside a wide one
NARROW = {"Metal1": sg13g2.RULES["M1.a"], "Metal2": sg13g2.RULES["M2.a"], "Metal3": sg13g2.RULES["Mn.a"],
          "Metal4": sg13g2.RULES["Mn.a"], "Metal5": sg13g2.RULES["Mn.a"], "TopMetal2": sg13g2.RULES["TM2.a"]}

# the wide line reaches this far past both ends of the narrow one
OVERHANG = 2000

TIE = 1000
LATCH_UP = sg13g2.RULES["LU.b"]


@dataclass
class Case:
    """A layout in nm and the violations it must give, each as rule and place in um."""
    name: str
    boxes: list = field(default_factory=list)
    expected: list = field(default_factory=list)

    def draw(self, layer, left, bottom, right, top):
        self.boxes.append((layer, db.Box(left, bottom, right, top)))
        return self

    def expect(self, rule, x, y):
        self.expected.append((rule, x / 1000, y / 1000))
        return self

    def layout(self):
        layout = db.Layout()
        layout.dbu = sg13g2.DBU
        cell = layout.create_cell(self.name)
        for layer, box in self.boxes:
            cell.shapes(layout.layer(*sg13g2.LAYERS[layer])).insert(box)
        return layout


def lines(name, layer, width, space, run, rule=None):
    """A wide line and a narrow one beside it, facing over the run."""
    case = Case(name)
    case.draw(layer, 0, -OVERHANG, width, run + OVERHANG)
    case.draw(layer, width + space, 0, width + space + NARROW[layer], run)
    if rule:
        case.expect(rule, width + space / 2, run / 2)
    return case


def wide_pair(name, layer, width, space, run, rule=None):
    """Two wide lines facing over the run."""
    case = Case(name)
    case.draw(layer, 0, 0, width, run)
    case.draw(layer, width + space, 0, 2 * width + space, run)
    if rule:
        case.expect(rule, width + space / 2, run / 2)
    return case


def past(value):
    """A value a tenth past a limit, on the grid."""
    return value + value // 10 // GRID * GRID


def spacing_cases():
    cases = []
    for rule, entry in sg13g2.WIDE_SPACING.items():
        layer, name = next(iter(entry["layers"].items()))
        width, run, space = entry["width"], entry["run"], sg13g2.RULES[rule]
        wide, long, close = past(width), past(run), space - 4 * GRID
        key = name.replace(".", "_")
        cases += [
            lines(f"{key}_width_inside", layer, width, close, long),
            lines(f"{key}_width_outside", layer, width + GRID, close, long, name),
            lines(f"{key}_run_inside", layer, wide, close, run),
            lines(f"{key}_run_outside", layer, wide, close, run + GRID, name),
            lines(f"{key}_space_inside", layer, wide, space, long),
            lines(f"{key}_space_outside", layer, wide, space - GRID, long, name),
            wide_pair(f"{key}_wide_pair_inside", layer, wide, space, long),
            wide_pair(f"{key}_wide_pair_outside", layer, wide, space - GRID, long, name),
        ]

        # every other layer of the rule, just outside the space
        for layer, name in list(entry["layers"].items())[1:]:
            cases.append(lines(f"{name.replace('.', '_')}_space_outside", layer, wide, space - GRID, long, name))
    return cases


def sides_cases():
    """A wide Metal2 line with a narrow line too close on each side, the nearer one left and then right."""
    width, run, space = past(390), past(1000), sg13g2.RULES["Mn.e"]
    narrow = NARROW["Metal2"]
    cases = []
    for name, (left, right) in (("sides_nearer_left", (space - 6 * GRID, space - 2 * GRID)),
                                ("sides_nearer_right", (space - 2 * GRID, space - 6 * GRID))):
        case = Case(name).draw("Metal2", 0, -OVERHANG, width, run + OVERHANG)
        case.draw("Metal2", -left - narrow, 0, -left, run)
        case.draw("Metal2", width + right, 0, width + right + narrow, run)
        case.expect("M2.e", -left / 2, run / 2).expect("M2.e", width + right / 2, run / 2)
        cases.append(case)
    return cases


def inductor_cases():
    """TM2.bR takes no wide line inside IND, and the narrow side of a pair is judged wherever it lies."""
    width, run, space = past(5000), past(50000), sg13g2.RULES["TM2.bR"] - 4 * GRID
    turn, gap = 10000, 2100
    extent = (-OVERHANG, -2 * OVERHANG, width + space + NARROW["TopMetal2"] + OVERHANG, run + 2 * OVERHANG)
    cases = [
        lines("inductor_covers_both", "TopMetal2", width, space, run).draw("IND", *extent),
        lines("inductor_covers_wide", "TopMetal2", width, space, run).draw(
            "IND", extent[0], extent[1], width + space // 2, extent[3]),
        lines("inductor_covers_narrow", "TopMetal2", width, space, run, "TM2.bR").draw(
            "IND", width + space // 2, extent[1], extent[2], extent[3]),
        wide_pair("inductor_turns", "TopMetal2", turn, gap, run).draw(
            "IND", -OVERHANG, -OVERHANG, 2 * turn + gap + OVERHANG, run + OVERHANG),
        wide_pair("turns_outside_inductor", "TopMetal2", turn, gap, run, "TM2.bR"),
    ]
    return cases


def tie(case, left=0, bottom=0, size=TIE):
    return case.draw("Activ", left, bottom, left + size, bottom + size).draw("pSD", left, bottom, left + size,
                                                                           bottom + size)


def latch_up_cases():
    cases = []

    # far end of an N+ strip along the axis
    for name, reach in (("lu_axis_inside", LATCH_UP), ("lu_axis_outside", LATCH_UP + GRID)):
        case = tie(Case(name)).draw("Activ", TIE + 1000, 0, TIE + reach, TIE)
        if reach > LATCH_UP:
            case.expect("LU.b", TIE + LATCH_UP + GRID / 2, TIE / 2)
        cases.append(case)

    # far corner of an N+ square on the diagonal from the tie's corner, 19.997 and 20.004 um away
    for name, offset, far in (("lu_diagonal_inside", 14140, False), ("lu_diagonal_outside", 14145, True)):
        corner = TIE + offset
        case = tie(Case(name)).draw("Activ", corner - 500, corner - 500, corner, corner)
        if far:
            case.expect("LU.b", corner, corner)
        cases.append(case)

    # one long strip with its near end by the tie
    strip = 30000
    case = tie(Case("lu_long_strip")).draw("Activ", TIE + 1000, 0, TIE + strip, TIE)
    cases.append(case.expect("LU.b", TIE + (LATCH_UP + strip) / 2, TIE / 2))

    cases.append(Case("lu_no_tie").draw("Activ", 0, 0, 2000, 1000).expect("LU.b", 1000, 500))

    # a tie in NWell is an n-well's P+ diffusion, not a substrate tie
    case = tie(Case("lu_tie_in_nwell")).draw("NWell", -500, -500, TIE + 500, TIE + 500)
    cases.append(case.draw("Activ", TIE + 5000, 0, TIE + 6000, TIE).expect("LU.b", TIE + 5500, TIE / 2))

    # no N+ in the p-well
    far = TIE + 2 * LATCH_UP
    cases.append(tie(Case("lu_far_diffusion_in_nwell")).draw("Activ", far, 0, far + 1000, TIE).draw(
        "NWell", far - 500, -500, far + 1500, TIE + 500))
    cases.append(tie(Case("lu_far_diffusion_in_pwell_block")).draw("Activ", far, 0, far + 1000, TIE).draw(
        "PWell.block", far - 500, -500, far + 1500, TIE + 500))
    cases.append(tie(Case("lu_far_diffusion_under_nsd_block")).draw("Activ", far, 0, far + 1000, TIE).draw(
        "nSD.block", far - 500, -500, far + 1500, TIE + 500))

    # two far pieces, the nearer one first on the left and then on the right
    for name, (left, right) in (("lu_nearer_left", (25000, 30000)), ("lu_nearer_right", (30000, 25000))):
        case = tie(Case(name)).draw("Activ", -left - 1000, 0, -left, TIE).draw("Activ", TIE + right, 0,
                                                                                 TIE + right + 1000, TIE)
        cases.append(case.expect("LU.b", -left - 500, TIE / 2).expect("LU.b", TIE + right + 500, TIE / 2))
    return cases


def all_cases():
    return spacing_cases() + sides_cases() + inductor_cases() + latch_up_cases()


def write(case, folder):
    path = Path(folder) / f"{case.name}.gds"
    case.layout().write(str(path))
    return path


def broken(folder):
    """Files that the rule script must refuse, by name."""
    folder = Path(folder)
    paths = {name: folder / f"{name}.gds" for name in ("text", "truncated", "empty_file", "no_shapes", "two_tops")}
    paths["text"].write_text("Metal2 0.23 um from a wide line\n")
    whole = write(lines("whole", "Metal2", 1000, 240, 2000), folder).read_bytes()
    paths["truncated"].write_bytes(whole[:len(whole) // 2])
    paths["empty_file"].write_bytes(b"")

    layout = db.Layout()
    layout.create_cell("no_shapes")
    layout.write(str(paths["no_shapes"]))

    layout = lines("two_tops", "Metal2", 1000, 240, 2000).layout()
    layout.create_cell("second").shapes(layout.layer(*sg13g2.LAYERS["Metal2"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(paths["two_tops"]))
    return paths


if __name__ == "__main__":
    for case in all_cases():
        print(write(case, sys.argv[1]))
    for path in broken(sys.argv[1]).values():
        print(path)
