"""The LNA's sizing study on the schematic, run through signoff sim."""

import argparse
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
import string
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfcells import rf  # noqa: E402
from rfcells.sizing import lna  # noqa: E402
from rfcells.spiral import pi_model  # noqa: E402

CONFIG = "signoff/lna.toml"
STUDY = ROOT / "build" / "study"
FAST_BENCHES = ("op", "sp", "noise")
STUDY_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")

# the bias laws' comparison: its configuration adds the crossings to the block's corners
BIAS_CONFIG = STUDY / "bias_corners.toml"
BIAS_CORNERS = STUDY_CORNERS + tuple(lna.CROSSINGS)
# the rows that judge a law, each with the figure that it holds
BIAS_ROWS = {"nf": "noise.nf_max_db", "idd": "op.idd_ma", "s21": "sp.s21_db", "s11_band": "sp.s11_max_db"}
FIGURE_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


class StudyError(RuntimeError):
    pass


@dataclass
class Point:
    name: str
    overrides: dict = field(default_factory=dict)
    sizes: object = None
    figures: dict = field(default_factory=dict)  # corner -> figure -> value
    seconds: float = 0.0
    error: str = ""

    @property
    def folder(self):
        return STUDY / self.name

    @property
    def netlist(self):
        return self.folder / "build" / "netlist" / "lna.spice"

    @property
    def targets(self):
        return self.folder / "targets.toml"


def write_netlist(point, description_text, targets_text):
    """The point's description and branch targets written to its folder, and the block's netlist built from them."""
    point.folder.mkdir(parents=True, exist_ok=True)
    description = point.folder / "lna.toml"
    description.write_text(description_text)
    point.targets.write_text(targets_text)
    point.netlist.unlink(missing_ok=True)
    command = ["klayout", "-zz", "-r", str(ROOT / "tools" / "build_cell.py"), "-rd", f"description={description}",
               "-rd", f"build={point.folder / 'build'}"]

    # The kit's PCell library writes its modules to TMPDIR under fixed names, so each build gets its own.
    temporary = point.folder / "tmp"
    temporary.mkdir(exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / lna.KIT / "libs.tech" / "klayout"
    environment = dict(os.environ, TMPDIR=str(temporary), KLAYOUT_PATH=str(kit))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    if done.returncode or not point.netlist.exists():
        raise StudyError(f"{point.name}: the netlist build failed: {done.stderr.strip()}")


def build(point):
    """Sizing with the point's choices, then the block's netlist from its description."""
    start = time.monotonic()
    point.folder.mkdir(parents=True, exist_ok=True)
    # The study sizes on the schematic, before the extracted first stage's retune.
    choices = replace(lna.Choices(), **{"retune": "", **point.overrides})
    point.sizes = lna.size(point.folder / "sizing", choices)
    write_netlist(point, lna.description(point.sizes), lna.targets(point.sizes))
    point.seconds += time.monotonic() - start
    return point


def parse(text, benches, corner):
    """Figures from signoff sim's lines 'BENCH CORNER: name=value, ...'; a bench that printed none fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in benches and match.group(2) == corner:
            for pair in match.group(3).split(", "):
                name, value = pair.split("=")
                figures[f"{match.group(1)}.{name}"] = float(value)
    missing = [bench for bench in benches if not any(key.startswith(bench + ".") for key in figures)]
    if missing:
        raise StudyError(f"signoff sim printed no figures of {', '.join(missing)} at {corner}")
    return figures


def measure(point, corner, benches=FAST_BENCHES, config=CONFIG):
    start = time.monotonic()
    out = point.folder / f"sim_{corner}_{'_'.join(benches)}"
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out), "-D", f"netlist={point.netlist.relative_to(ROOT)}",
               "-D", f"targets={point.targets.relative_to(ROOT)}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # signoff sim exits with 1 when a row is missed, so only the printed figures tell a failed bench
    if done.returncode not in (0, 1):
        raise StudyError(f"{point.name} at {corner}: signoff sim exited with {done.returncode}: {done.stderr[-400:]}")
    point.figures.setdefault(corner, {}).update(parse(done.stdout, benches, corner))
    point.seconds += time.monotonic() - start
    return point


def operating_points(point, corners):
    """M1's and M3's currents and gm at each corner, from the sizing's own run of the whole block."""
    runner = lna.Runner(point.folder / "operating_points")
    for corner in corners:
        op = lna.block_op(point.sizes, runner, corner)
        point.figures.setdefault(corner, {}).update({
            "sizing.m1_ma": op["i1"] * 1e3, "sizing.gm1_ms": op["g1"] * 1e3,
            "sizing.m3_ma": op["i3"] * 1e3, "sizing.gm3_ms": op["g3"] * 1e3})
    return point


def attempt(step, point, *arguments):
    """A point whose sizing or bench fails keeps its error and drops out of the study's picks."""
    if point.error:
        return point
    try:
        step(point, *arguments)
    except (StudyError, lna.SizingError, RuntimeError, ValueError) as error:
        point.error = f"{type(error).__name__}: {error}"
    return point


def run_points(points, corners=STUDY_CORNERS, benches=FAST_BENCHES, workers=8, config=CONFIG):
    """Each point built once, then measured at each corner, one worker a run folder."""
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda point: attempt(build, point), points))
        jobs = [pool.submit(attempt, measure, point, corner, benches, config) for point in points
                for corner in corners]
        for job in jobs:
            job.result()
    return points


def bias_config(path=BIAS_CONFIG):
    """The block's configuration with the crossings added as corners."""
    lines = ["# written by tools/lna_study.py --bias, do not edit", f'include = "{CONFIG}"']
    for name, (process, vdd, temperature, res, cap) in lna.CROSSINGS.items():
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temperature}"]
        # the kit's typical passives are the configuration's default, and it names only bcs and wcs
        if res != "typ":
            lines += [f'res = "{res}"', f'cap = "{cap}"']
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def bias_limits(path=ROOT / "signoff" / "lna.limits.toml", rows=BIAS_ROWS):
    """Each row's figure and its bounds from the locked limits, as {row: (figure, least, most)}."""
    try:
        specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path} gives no [[spec]] rows: {error}") from None
    limits = {}
    for row, figure in rows.items():
        spec = specs.get(row)
        if spec is None or spec.get("figure") != figure or ("min" not in spec and "max" not in spec):
            raise StudyError(f"{path} has no row {row} on {figure} with a bound")
        limits[row] = (figure, spec.get("min"), spec.get("max"))
    return limits


def bias_margin_db(row, value, least, most):
    """A row's margin in dB, positive where it holds. IDD's is the ratio of the limit to it, as a power."""
    if not math.isfinite(value):
        raise StudyError(f"{row} is not a number")
    if row == "idd":
        if value <= 0:
            raise StudyError(f"IDD of {value} mA is not a supply current")
        return 10 * math.log10(most / value)
    margins = []
    if least is not None:
        margins.append(value - least)
    if most is not None:
        margins.append(most - value)
    return min(margins)


def bias_smallest_margin(figures, corners, limits):
    """The smallest margin of the rows over the corners, as (margin dB, row, corner); a missing figure fails."""
    if not corners:
        raise StudyError("no corner to judge")
    return smallest_margin({corner: figures.get(corner, {}) for corner in corners}, limits, tuple(limits))


def bias_pick(points, corners, limits):
    """The point whose smallest margin is the largest; a point that failed takes no part."""
    judged = [(bias_smallest_margin(point.figures, corners, limits), point) for point in points if not point.error]
    if not judged:
        raise StudyError("every law failed, so none can be picked")
    return max(judged, key=lambda pair: pair[0][0])[1]


BIAS_COLUMNS = (("M1 mA", "sizing.m1_ma", "{:.3f}"), ("gm1 mS", "sizing.gm1_ms", "{:.2f}"),
                ("M3 mA", "sizing.m3_ma", "{:.3f}"), ("gm3 mS", "sizing.gm3_ms", "{:.2f}"),
                ("IDD mA", "op.idd_ma", "{:.3f}"), ("NF dB", "noise.nf_max_db", "{:.3f}"),
                ("S21 dB", "sp.s21_db", "{:.2f}"), ("S11 dB", "sp.s11_max_db", "{:.2f}"))


def bias_table(points, corners, limits):
    lines = ["| law | corner | " + " | ".join(name for name, *_ in BIAS_COLUMNS) + " |",
             "|---|---|" + "---|" * len(BIAS_COLUMNS)]
    for point in points:
        law = point.overrides["bias_law"]
        if point.error:
            lines.append(f"| {law} | failed: {point.error} |")
            continue
        for corner in corners:
            cells = [form.format(point.figures[corner][key]) if key in point.figures.get(corner, {}) else "none"
                     for _, key, form in BIAS_COLUMNS]
            lines.append(f"| {law} | {corner} | " + " | ".join(cells) + " |")
    lines += ["", "| law | smallest margin dB | row | corner |", "|---|---|---|---|"]
    for point in points:
        if not point.error:
            margin, row, corner = bias_smallest_margin(point.figures, corners, limits)
            lines.append(f"| {point.overrides['bias_law']} | {margin:.3f} | {row} | {corner} |")
    return "\n".join(lines)


def startup_table(point, corners):
    lines = ["| corner | idd_err_pct | IDD op mA | IDD after 10 us ramp mA | IDD after 10 ms ramp mA |",
             "|---|---|---|---|---|"]
    for corner in corners:
        figures = point.figures[corner]
        lines.append(f"| {corner} | {figures['startup.idd_err_pct']:.3g} | {figures['startup.idd_op_ma']:.3f} | "
                     f"{figures['startup.idd_fast_ma']:.3f} | {figures['startup.idd_slow_ma']:.3f} |")
    return "\n".join(lines)


def bias_study(workers):
    """Each law sized at tt and measured at the corners and crossings, then the pick's start-up at each."""
    limits = bias_limits()
    config = str(bias_config().relative_to(ROOT))
    points = [Point(f"bias_{law}", {"bias_law": law}) for law in lna.BIAS_LAWS]
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda point: attempt(build, point), points))
        jobs = [pool.submit(attempt, operating_points, point, BIAS_CORNERS) for point in points]
        jobs += [pool.submit(attempt, measure, point, corner, FAST_BENCHES, config) for point in points
                 for corner in BIAS_CORNERS]
        for job in jobs:
            job.result()
    print(bias_table(points, BIAS_CORNERS, limits))
    for point in points:
        print(f"{point.name}: {point.seconds:.0f} s of runs")
    chosen = bias_pick(points, BIAS_CORNERS, limits)
    print(f"\npicked {chosen.overrides['bias_law']}, the largest smallest margin")

    with ThreadPoolExecutor(workers) as pool:
        for job in [pool.submit(attempt, measure, chosen, corner, ("startup",), config) for corner in BIAS_CORNERS]:
            job.result()
    if chosen.error:
        raise StudyError(f"the start-up runs of {chosen.name} failed: {chosen.error}")
    print(startup_table(chosen, BIAS_CORNERS))
    save("bias", points)
    return points


def choice_value(key, text):
    """A value of the sizing's Choices from the command line, in the type of its default."""
    default = getattr(lna.Choices(), key)
    if isinstance(default, str):
        return text
    if isinstance(default, int) and not isinstance(default, bool):
        return int(text)
    return float(text)


# sweeps around the sizing's defaults, the pick and the document

LIMITS = ROOT / "signoff" / "lna.limits.toml"
RESULTS = STUDY / "results"
TEMPLATE = ROOT / "tools" / "lna_sizing.in.rst"
DOCUMENT = ROOT / "doc" / "lna_sizing.rst"
SWEEP_CORNERS = ("ss_hot", "ff_cold")
PICK_ROWS = ("s11_band", "s21", "nf", "p1db", "iip3", "idd")
PICK_CORNERS = ("ss_hot", "ff_cold", "ff_hot")
ALL_BENCHES = ("op", "startup", "sp", "noise", "p1db", "iip3")
SWEEP_COMMAND = "tools/lna_study.py --sweeps"
PICK_COMMAND = "tools/lna_study.py --pick"


@dataclass(frozen=True)
class Sweep:
    name: str
    title: str
    column: str
    values: tuple  # (label, overrides)
    corners: tuple = SWEEP_CORNERS
    benches: tuple = FAST_BENCHES


def lg_family(width, turns):
    return (f"{width} um, {turns} turns", {"lg_families": ((float(width), 2.1, turns),)})


def buffer_current(choices):
    """M3's current in mA as the sizing's first step takes it."""
    return choices.buffer_margin * lna.buffer_drive(choices)[1] * 1e3


def buffer_choices(**changes):
    """The buffer's choices with the budget moved by M3's change, so that M1 keeps its current."""
    base = lna.Choices()
    budget = base.idd_budget_ma + buffer_current(replace(base, **changes)) - buffer_current(base)
    return dict(changes, idd_budget_ma=round(budget, 4))


SWEEPS = (
    Sweep("m1_width", "M1's width at fixed current, rows of 3 fingers of 5 um", "M1 width um",
          tuple((f"{15 * rows}", {"m1_rows": rows, "m1_fingers": 3 * rows}) for rows in (6, 8, 9, 10, 11, 12))),
    Sweep("m1_finger", "M1's finger width at 150 um in all", "finger um",
          tuple((f"{width:g}, {rows} rows of {fingers // rows}",
                 {"m1_finger_width": width, "m1_fingers": fingers, "m1_rows": rows})
                for width, fingers, rows in ((2.5, 60, 10), (3.0, 50, 10), (5.0, 30, 10), (6.0, 25, 5),
                                             (7.5, 20, 5)))),
    Sweep("m1_current", "M1's current through the budget at tt, M3 held", "budget mA",
          tuple((f"{budget:g}", {"idd_budget_ma": budget}) for budget in (4.2, 4.3, 4.4, 4.5, 4.6)),
          corners=("ss_hot", "ff_cold", "ff_hot")),
    Sweep("cex", "Cex from gate to source", "Cex fF",
          tuple((f"{value * 1e15:g}", {"cex": value}) for value in (0.10e-12, 0.12e-12, 0.15e-12, 0.20e-12,
                                                                     0.25e-12))),
    Sweep("lg", "Lg's family, the inner diameter solved for the inductance", "Lg family",
          tuple(lg_family(width, turns) for width in (8, 10, 12, 14, 16) for turns in (4, 5))),
    Sweep("rd", "Rd across the tank", "Rd ohm",
          tuple((f"{value:g}", {"rd": value}) for value in (500.0, 700.0, 900.0, 1200.0))),
    Sweep("cc", "Cc through the gain asked of the sizing at tt", "S21 asked dB",
          tuple((f"{value:g}", {"s21_design_db": value}) for value in (15.0, 16.0, 17.0))),
    Sweep("buffer", "M3's current through its margin on the peak drain current, M1's current held", "margin",
          tuple((f"{value:g}", buffer_choices(buffer_margin=value)) for value in (1.1, 1.3, 1.5)),
          benches=FAST_BENCHES + ("p1db",)),
    Sweep("match", "The output match's transformed resistance, M1's current held", "R ohm",
          tuple((f"{value:g}", buffer_choices(match_resistance=value)) for value in (500.0, 650.0, 800.0)),
          benches=FAST_BENCHES + ("p1db",)),
)

# The first cut of issue 10, M1 in eight rows, and the budget either side of the defaults
CANDIDATES = (
    ("first_cut", {"m1_rows": 6, "m1_fingers": 24, "cex": 0.20e-12, "cin": 4.0e-12, "rd": 500.0,
                   "output_loss": 0.0, "bias_law": "constant_gm", "idd_budget_ma": 4.5}),
    ("rows8", {"m1_rows": 8, "m1_fingers": 24}),
    ("budget43", {"idd_budget_ma": 4.3}),
    ("budget45", {"idd_budget_ma": 4.5}),
    ("defaults", {}),
)


def limits(path=LIMITS):
    """The locked rows that hold at every corner: name to (figure, least, most)."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: no specification rows ({error})") from None
    rows = {}
    for spec in specs:
        if spec.get("stretch") or spec.get("samples"):
            continue
        rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"))
    return rows


def margin(value, least, most):
    """Distance inside the limits, negative outside."""
    if least is None and most is None:
        raise StudyError("a row with no limit has no margin")
    return min(value - least if least is not None else math.inf, most - value if most is not None else math.inf)


def smallest_margin(figures, rows, names=PICK_ROWS):
    """The smallest margin of the named rows over the corners in dB, IDD's as a power ratio, with row and corner."""
    worst = None
    for corner in sorted(figures):
        for name in names:
            figure, least, most = rows[name]
            if figure not in figures[corner]:
                raise StudyError(f"no {figure} at {corner}")
            value = bias_margin_db(name, figures[corner][figure], least, most)
            if worst is None or value < worst[0]:
                worst = (value, name, corner)
    if worst is None:
        raise StudyError("no figures to take a margin of")
    return worst


def pick(points, rows, names=PICK_ROWS):
    """The point whose smallest margin is largest; a failed point is never picked."""
    scored = [(smallest_margin(point.figures, rows, names)[0], index, point)
              for index, point in enumerate(points) if not point.error]
    if not scored:
        raise StudyError("every candidate failed")
    return max(scored, key=lambda entry: (entry[0], -entry[1]))[2]


def sizing_notes(point, process):
    """What the sizing made of the point's choices, for the sweep tables."""
    sizes = point.sizes
    lg = sizes.lg.size(process)
    return {"m1_ma": sizes.m1_current * 1e3, "m3_ma": sizes.m3_current * 1e3,
            "lg_nh": lna.effective(sizes.lg, process) * 1e9, "lg_q85": pi_model.quality(lg, process, temperature=85.0),
            "lg": sizes.lg.text(), "cc_ff": sizes.cc * 1e15, "cd_ff": sizes.cd * 1e15}


def save(name, points, notes=None):
    RESULTS.mkdir(parents=True, exist_ok=True)
    entries = {point.name: {"overrides": {key: list(value) if isinstance(value, tuple) else value
                                          for key, value in point.overrides.items()},
                            "figures": point.figures, "error": point.error, "seconds": round(point.seconds, 1),
                            "sizing": (notes or {}).get(point.name, {})}
               for point in points}
    (RESULTS / f"{name}.json").write_text(json.dumps(entries, indent=1, sort_keys=True))


def load(name):
    path = RESULTS / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{path}: {error}; run the study part that writes it") from None


def run_study_points(named, corners, benches, workers):
    """Build each (name, overrides) once and measure it; returns the points and the sizing notes."""
    from rfcells import kit as kits
    from rfcells.spiral.process import Process

    points = run_points([Point(name, dict(overrides)) for name, overrides in named], corners, benches, workers)
    process = Process.of(kits.load(lna.KIT))
    notes = {point.name: sizing_notes(point, process) for point in points if point.sizes is not None}
    return points, notes


def point_name(sweep, index):
    return f"{sweep.name}_{index}"


def run_sweeps(sweeps=SWEEPS, workers=4):
    """Every sweep's points, each bench set at its corners; equal choices share one build."""
    by_work = {}
    for sweep in sweeps:
        for index, (_, overrides) in enumerate(sweep.values):
            by_work.setdefault((sweep.corners, sweep.benches), []).append((point_name(sweep, index), overrides))
    points, notes = [], {}
    for (corners, benches), named in by_work.items():
        found, found_notes = run_study_points(named, corners, benches, workers)
        points += found
        notes.update(found_notes)
    save("sweeps", points, notes)
    return points


def run_pick(candidates=CANDIDATES, workers=4):
    named = [(name, overrides) for name, overrides in candidates]
    points, notes = run_study_points(named, PICK_CORNERS, FAST_BENCHES + ("p1db", "iip3"), workers)
    save("pick", points, notes)
    chosen = pick(points, limits())
    print(f"picked {chosen.name}")
    return points


def run_chosen(workers=4):
    """Every bench of the defaults at the four corners of signoff/lna.toml, and IDD by branch at each corner."""
    points, notes = run_study_points([("chosen", {})], STUDY_CORNERS, ALL_BENCHES, workers)
    point, = points
    if not point.error:
        runner = lna.Runner(point.folder / "budget")
        notes["chosen"]["budget"] = {corner: lna.idd_budget(point.sizes, runner, corner) for corner in BIAS_CORNERS}
    save("chosen", points, notes)
    return points


# the document

def number_text(value, digits=2):
    return f"{value:.{digits}f}"


def list_table(heads, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [heads] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


SWEEP_FIGURES = (("NF", "noise.nf_max_db", 3), ("S21", "sp.s21_db", 2), ("S11", "sp.s11_max_db", 2))


def sweep_table(sweep, entries):
    heads = [sweep.column]
    for corner in sweep.corners:
        heads += [f"{label} {corner}" for label, *_ in SWEEP_FIGURES]
        if sweep.name == "m1_current":
            heads.append(f"IDD {corner}")
        if "p1db" in sweep.benches:
            heads += [f"P1dB {corner}", f"S22 {corner}"]
    heads += ["M1 mA", "Lg nH", "Lg Q 85 C", "Cc fF"]
    rows = []
    for index, (label, _) in enumerate(sweep.values):
        entry = entries.get(point_name(sweep, index))
        if entry is None:
            raise StudyError(f"the sweep results hold no {point_name(sweep, index)}")
        if entry["error"]:
            rows.append([label, "fails"] + [""] * (len(heads) - 3) + [entry["error"].split(": ", 1)[-1][:80]])
            continue
        row = [label]
        for corner in sweep.corners:
            figures = entry["figures"][corner]
            row += [number_text(figures[key], digits) for _, key, digits in SWEEP_FIGURES]
            if sweep.name == "m1_current":
                row.append(number_text(figures["op.idd_ma"]))
            if "p1db" in sweep.benches:
                row += [number_text(figures["p1db.p1db_in_dbm"]), number_text(figures["sp.s22_max_db"])]
        notes = entry["sizing"]
        row += [number_text(notes["m1_ma"]), number_text(notes["lg_nh"]), number_text(notes["lg_q85"]),
                number_text(notes["cc_ff"], 1)]
        rows.append(row)
    return list_table(heads, rows)


def pick_table(entries, rows):
    heads = ["Point", "Choices against the defaults"]
    for corner in PICK_CORNERS:
        heads += [f"{name} {corner}" for name in PICK_ROWS]
    heads += ["Smallest margin"]
    lines = []
    for name, entry in entries.items():
        choices = ", ".join(f"{key} {value:g}" if isinstance(value, (int, float)) else f"{key} {value}"
                            for key, value in entry["overrides"].items()) or "none"
        if entry["error"]:
            lines.append([name, choices, "fails"] + [""] * (len(heads) - 4) + [entry["error"][:80]])
            continue
        line = [name, choices]
        for corner in PICK_CORNERS:
            line += [number_text(entry["figures"][corner][rows[row][0]]) for row in PICK_ROWS]
        value, row, corner = smallest_margin(entry["figures"], rows)
        line.append(f"{value:.2f} ({row}, {corner})")
        lines.append(line)
    return list_table(heads, lines)


def chosen_table(entry, rows):
    heads = ["Row", "Limit"] + list(STUDY_CORNERS) + ["Margin"]
    lines = []
    for name, (figure, least, most) in rows.items():
        limit = " to ".join(f"{value:g}" for value in (least, most) if value is not None)
        if least is not None and most is None:
            limit = f"at least {least:g}"
        elif most is not None and least is None:
            limit = f"at most {most:g}"
        values = [entry["figures"][corner][figure] for corner in STUDY_CORNERS]
        smallest = min(margin(value, least, most) for value in values)
        digits = 5 if name == "stability" else 2
        lines.append([name, limit] + [f"{value:.{digits}g}" if abs(value) < 0.01 else number_text(value, digits)
                                       for value in values] + [f"{smallest:.{4 if name == 'stability' else 2}f}"])
    return list_table(heads, lines)


def document():
    """doc/lna_sizing.rst from the template and the saved results of each part."""
    rows = limits()
    sweeps = load("sweeps")
    fields = {f"sweep_{sweep.name}": sweep_table(sweep, sweeps) for sweep in SWEEPS}
    fields["pick"] = pick_table(load("pick"), rows)
    fields["chosen"] = chosen_table(load("chosen")["chosen"], rows)
    for part, text in extra_tables().items():
        fields[part] = text
    try:
        text = string.Template(TEMPLATE.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise StudyError(f"{TEMPLATE}: {error}") from None
    DOCUMENT.write_text(".. Written by tools/lna_study.py --document from tools/lna_sizing.in.rst and the study's "
                        "results, do not edit.\n\n" + text)
    return DOCUMENT


def save_rows(name, rows):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(rows, indent=1))


def rows_table(rows, columns):
    """A study part's rows as a list-table; a failed case prints its error across the figures."""
    heads = [head for head, _ in columns]
    lines = []
    for row in rows:
        if "error" in row:
            lines.append([row.get(heads[0], ""), row.get(heads[1], ""), "fails"] + [""] * (len(heads) - 4)
                         + [row["error"][:80]])
        else:
            lines.append([form.format(row[head]) for head, form in columns])
    return list_table(heads, lines)


def budget_table(budget):
    heads = ["Corner"] + list(lna.BUDGET) + ["IDD"]
    lines = []
    for corner in BIAS_CORNERS:
        if corner not in budget:
            raise StudyError(f"the chosen point's budget has no {corner}")
        lines.append([corner] + [number_text(budget[corner][part] * 1e3, 3) for part in heads[1:]])
    return list_table(heads, lines)


def bias_rst(entries, limits):
    heads = ["Law", "Corner"] + [name for name, *_ in BIAS_COLUMNS]
    lines, margins = [], []
    for name, entry in sorted(entries.items()):
        law = name.removeprefix("bias_")
        if entry["error"]:
            lines.append([law, "all", "fails"] + [""] * (len(heads) - 4) + [entry["error"][:80]])
            continue
        for corner in BIAS_CORNERS:
            figures = entry["figures"][corner]
            lines.append([law, corner] + [form.format(figures[key]) for _, key, form in BIAS_COLUMNS])
        value, row, corner = bias_smallest_margin(entry["figures"], BIAS_CORNERS, limits)
        margins.append([law, f"{value:.3f}", row, corner])
    return (list_table(heads, lines) + "\n\n"
            + list_table(["Law", "Smallest margin dB", "Row", "Corner"], margins))


def startup_rst(entries, law):
    entry = entries.get(f"bias_{law}")
    if entry is None or entry["error"]:
        raise StudyError(f"the bias results hold no start-up runs of {law}")
    heads = ["Corner", "idd_err_pct", "IDD op mA", "IDD after 10 us mA", "IDD after 10 ms mA"]
    lines = []
    for corner in BIAS_CORNERS:
        figures = entry["figures"][corner]
        lines.append([corner, f"{figures['startup.idd_err_pct']:.2g}"] + [
            number_text(figures[key], 3) for key in ("startup.idd_op_ma", "startup.idd_fast_ma",
                                                      "startup.idd_slow_ma")])
    return list_table(heads, lines)


def times_table(times):
    lines = []
    for part in ("sweeps", "pick", "la", "stability", "chosen", "bias"):
        if part not in times:
            raise StudyError(f"no wall time of the {part} part")
        lines.append(f"   * - {part}\n     - ``tools/lna_study.py --{part}``\n     - {times[part] / 60:.0f} min")
    return "\n".join(lines)


def record_time(part, seconds):
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / "times.json"
    times = json.loads(path.read_text()) if path.exists() else {}
    times[part] = round(seconds)
    path.write_text(json.dumps(times, indent=1, sort_keys=True))


def extra_tables():
    bias = load("bias")
    chosen = load("chosen")["chosen"]
    return {"la": rows_table(load("la"), LA_COLUMNS), "stability": rows_table(load("stability"), STABILITY_COLUMNS),
            "budget": budget_table(chosen["sizing"]["budget"]), "bias": bias_rst(bias, bias_limits()),
            "startup": startup_rst(bias, lna.Choices().bias_law), "times": times_table(load("times"))}


# variants of the committed description, for La's cases and the low-frequency loss (issue 11)

DESCRIPTION = ROOT / "designs" / "lna.toml"
BASE_TARGETS = ROOT / "benches" / "lna_targets.toml"
STUDY_CONFIG = STUDY / "study.toml"
LA_BENCHES = ("sp", "noise", "midpoint")
LA_CORNERS = ("tt", "ss_hot", "ff_cold")
STABILITY_BENCHES = ("sp", "noise")
STABILITY_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
LOW_GHZ = 0.1  # the first point of the sp bench's wide sweep
HIGH_GHZ = 1.0  # the least mu from here up leaves the ports' low-frequency end out
BYPASS = 20e-12  # 3.3 ohm at 2.44 GHz against La's 76 ohm
LA_FAMILIES = ("la", "ld2")  # the ld2 role's 4 and 5 turns reach twice La where La's own families stop
INSTANCE_NAME = re.compile(r'^name = "(\w+)"$')

# what the stability study asks of a loss
LEAST_MU = 1.05
NF_RISE_DB = 0.02
NF_CORNER = "ss_hot"


def study_config():
    """signoff/lna.toml with the midpoint bench added, which signoff does not hold."""
    STUDY.mkdir(parents=True, exist_ok=True)
    STUDY_CONFIG.write_text(f'# Written by tools/lna_study.py, do not edit.\ninclude = "{CONFIG}"\n\n'
                            '[[bench]]\nname = "midpoint"\n'
                            'command = ".venv/bin/python benches/lna_bench.py midpoint"\ncell = "lna"\n')
    return str(STUDY_CONFIG.relative_to(ROOT))


def inline(table):
    return "{ " + ", ".join(f"{key} = {lna.toml_value(value)}" for key, value in table.items()) + " }"


def instance_span(lines, name):
    """First and last line of the instance's table in the description's lines."""
    for index, line in enumerate(lines):
        match = INSTANCE_NAME.match(line.strip())
        if match and match.group(1) == name and index and lines[index - 1].strip() == "[[instance]]":
            end = index
            while end + 1 < len(lines) and lines[end + 1].strip() and not lines[end + 1].startswith(("[", "#")):
                end += 1
            return index - 1, end
    raise StudyError(f"the description has no instance {name}")


def remove_instance(text, name):
    """The description without one instance and the comment line above it."""
    lines = text.splitlines()
    first, last = instance_span(lines, name)
    if first and lines[first - 1].startswith("#"):
        first -= 1
    return "\n".join(lines[:first] + lines[last + 2:]) + "\n"


def lossless(text):
    """The committed block without its output loss, where it has one; nothing is retuned."""
    try:
        return remove_instance(text, "RLOUT")
    except StudyError:
        return text


def edit_instance(text, name, parameters=None, pins=None):
    """The description with some of one instance's parameters or pins changed; each must exist already."""
    lines = text.splitlines()
    first, last = instance_span(lines, name)
    for key, changes in (("parameters", parameters), ("pins", pins)):
        if not changes:
            continue
        for index in range(first, last + 1):
            if lines[index].startswith(f"{key} = "):
                table = tomllib.loads(lines[index])[key]
                unknown = set(changes) - set(table)
                if unknown:
                    raise StudyError(f"instance {name} has no {key} {', '.join(sorted(unknown))}")
                lines[index] = f"{key} = {inline(dict(table, **changes))}"
                break
        else:
            raise StudyError(f"instance {name} has no {key}")
    return "\n".join(lines) + "\n"


def add_instance(text, role, name, primitive, parameters, pins):
    """The description with one more instance, in the next slot of the sizing's grid."""
    entries = tomllib.loads(text).get("instance", [])
    if name in [entry.get("name") for entry in entries]:
        raise StudyError(f"the description has an instance {name} already")

    # after the last slot taken, which a removed instance may have left short of the count
    taken = [entry["slot"][1] // lna.SLOT_PITCH[1] * lna.SLOT_COLUMNS + entry["slot"][0] // lna.SLOT_PITCH[0]
             for entry in entries if "slot" in entry]
    count = max(taken, default=-1) + 1
    slot = [(count % lna.SLOT_COLUMNS) * lna.SLOT_PITCH[0], (count // lna.SLOT_COLUMNS) * lna.SLOT_PITCH[1]]
    return text.rstrip("\n") + "\n" + "\n".join(
        ["", f"# {role}", "[[instance]]", f'name = "{name}"', f'primitive = "{primitive}"',
         f"slot = [{slot[0]}, {slot[1]}]", f"parameters = {inline(parameters)}", f"pins = {inline(pins)}"]) + "\n"


def instance(text, name):
    for entry in tomllib.loads(text).get("instance", []):
        if entry.get("name") == name:
            return entry
    raise StudyError(f"the description has no instance {name}")


def spiral_of(text, name):
    parameters = instance(text, name)["parameters"]
    return lna.Spiral(parameters["w"], parameters["s"], parameters["d"], parameters["nr_r"])


def spiral_parameters(spiral):
    return {"w": float(spiral.w), "s": float(spiral.s), "d": float(spiral.d), "nr_r": spiral.turns}


def mim_parameters(capacitance):
    side = lna.mim_side(capacitance, 4)
    return {"w": side, "l": side, "columns": 2, "rows": 2}


def rppd_parameters(resistance):
    """An rppd of the resistance at the sizing's first-guess sheet, 1 um wide, or 2 um below 500 ohm."""
    width = 1.0 if resistance >= 500 else 2.0
    return {"kind": "rppd", "w": width, "l": lna.rppd_length(resistance, width), "bends": 0, "units": 1}


def build_description(point, text, targets_text):
    """The netlist of a description that the study wrote, with no sizing run."""
    start = time.monotonic()
    write_netlist(point, text, targets_text)
    point.seconds += time.monotonic() - start
    return point


def load_bench():
    spec = importlib.util.spec_from_file_location("lna_bench", ROOT / "benches" / "lna_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_folder(point, corner, benches):
    """Where signoff sim left the sp bench's raw files for the corner."""
    return point.folder / f"sim_{corner}_{'_'.join(benches)}" / "spec" / "sp" / corner


def mu_figures(two_port):
    """mu at the sweep's first frequency, its least value and where, also from 1 GHz up, and the source-side mu'."""
    mu = rf.mu_factor(two_port)
    source_side = rf.mu_factor(two_port.flipped())
    if mu.size == 0 or not np.all(np.isfinite(mu)) or not np.all(np.isfinite(source_side)):
        raise StudyError("mu is not a number at some frequency")
    if abs(two_port.f[0] / 1e9 - LOW_GHZ) > 1e-9:
        raise StudyError(f"the wide sweep starts at {two_port.f[0] / 1e9:g} GHz, not at {LOW_GHZ:g} GHz")
    least = int(np.argmin(mu))
    high = np.flatnonzero(two_port.f >= HIGH_GHZ * 1e9)
    if high.size == 0:
        raise StudyError(f"the wide sweep stops below {HIGH_GHZ:g} GHz")
    least_high = int(high[np.argmin(mu[high])])
    return {"mu_low": float(mu[0]), "mu_min": float(mu[least]), "mu_min_ghz": float(two_port.f[least] / 1e9),
            "mu_high_min": float(mu[least_high]), "mu_high_ghz": float(two_port.f[least_high] / 1e9),
            "mu_prime_low": float(source_side[0]), "mu_prime_min": float(np.min(source_side))}


def wide_mu(raw_path, bench=None):
    """mu's figures from the sp bench's wide sweep, read from its raw file."""
    bench = bench or load_bench()
    try:
        two_port = bench.two_port(bench.read_raw(Path(raw_path)))
        return mu_figures(two_port)
    except (bench.BenchError, rf.FigureError, StudyError) as error:
        raise StudyError(f"{raw_path}: {error}") from None


def run_descriptions(cases, corners, benches, workers=2, config=CONFIG):
    """Each case (point, description, targets) built and measured at each corner, with mu from the raw files."""
    bench = load_bench()

    def measure_all(point, corner):
        attempt(measure, point, corner, benches, config)
        if point.error or "sp" not in benches:
            return
        try:
            figures = wide_mu(sweep_folder(point, corner, benches) / "sp_wide.raw", bench)
        except StudyError as error:
            point.error = f"StudyError: {error}"
            return
        point.figures[corner].update({f"sp.{name}": value for name, value in figures.items()})

    points = [point for point, _, _ in cases]
    with ThreadPoolExecutor(workers) as pool:
        list(pool.map(lambda case: attempt(build_description, *case), cases))
        jobs = [pool.submit(measure_all, point, corner) for point in points for corner in corners]
        for job in jobs:
            job.result()
    return points


def corner_rows(points, corners, head, figures_of):
    """A row per point and corner; a point that failed, or a figure that signoff sim did not print, is an error."""
    rows = []
    for point in points:
        for corner in corners:
            row = dict(head(point), corner=corner)
            if point.error:
                rows.append(dict(row, error=point.error))
                continue
            try:
                row.update(figures_of(point.figures[corner]))
            except KeyError as error:
                row["error"] = f"no figure {error.args[0]} at {corner}"
            rows.append(row)
    return rows


# La's four cases (issue 11, item 2)

def la_spiral(spiral, target, process):
    """La resized for the target on the sizing's spiral functions, in La's families first."""
    try:
        return lna.resize(spiral, target, process, LA_FAMILIES[0])
    except lna.SizingError:
        return lna.pick_spiral(LA_FAMILIES[1], target, process)


def la_cases(text, process):
    """La at its value as sized, at half and at twice, and as a shunt branch to a bypass MIM, nothing retuned."""
    la = spiral_of(text, "LA")
    value = lna.effective(la, process)
    cases = [("series_x1", "series, as sized", la, text)]
    for label, words, factor in (("series_half", "series, half", 0.5), ("series_twice", "series, twice", 2.0)):
        spiral = la_spiral(la, factor * value, process)
        cases.append((label, words, spiral, edit_instance(text, "LA", spiral_parameters(spiral))))
    shunt = edit_instance(text, "M2", pins={"S": "D1"})
    shunt = edit_instance(shunt, "LA", pins={"m": "XB"})
    shunt = add_instance(shunt, "bypass of the shunt La", "CLA", "mim_array", mim_parameters(BYPASS),
                         {"A": "XB", "B": "XB", "C": "VSS"})
    cases.append(("shunt_x1", f"shunt, as sized, {BYPASS * 1e12:g} pF bypass", la, shunt))
    return [(label, words, spiral, lna.effective(spiral, process), case) for label, words, spiral, case in cases]


LA_COLUMNS = (("case", "{}"), ("corner", "{}"), ("La nH", "{:.2f}"), ("spiral", "{}"), ("S11 dB", "{:.2f}"),
              ("mu 0.1GHz", "{:.5f}"), ("mu_min @ GHz", "{}"), ("mu_min 1-10GHz @ GHz", "{}"), ("swing mV", "{:.1f}"),
              ("swing ac mV", "{:.1f}"), ("Z ohm", "{}"), ("NF dB", "{:.2f}"), ("S21 dB", "{:.2f}"))


def la_figures(figures):
    return {"S11 dB": figures["sp.s11_max_db"], "mu 0.1GHz": figures["sp.mu_low"],
            "mu_min @ GHz": f"{figures['sp.mu_min']:.5f} @ {figures['sp.mu_min_ghz']:.3g}",
            "mu_min 1-10GHz @ GHz": f"{figures['sp.mu_high_min']:.4f} @ {figures['sp.mu_high_ghz']:.3g}",
            "swing mV": figures["midpoint.mid_swing_mv"],
            "swing ac mV": figures["midpoint.mid_swing_ac_mv"],
            "Z ohm": f"{figures['midpoint.mid_z_re_ohm']:.1f}{figures['midpoint.mid_z_im_ohm']:+.1f}j",
            "NF dB": figures["noise.nf_max_db"], "S21 dB": figures["sp.s21_db"]}


def la_study(corners=LA_CORNERS, workers=2):
    """S11, mu, the midpoint's swing and impedance, NF and S21 for La's four cases."""
    from rfcells import kit as kits
    from rfcells.spiral.process import Process

    process = Process.of(kits.load(lna.KIT))
    config = study_config()
    targets = BASE_TARGETS.read_text()
    cases, spirals = [], {}
    for label, words, spiral, value, text in la_cases(DESCRIPTION.read_text(), process):
        point = Point(f"la_{label}")
        cases.append((point, text, targets))
        spirals[point.name] = {"case": words, "La nH": value * 1e9, "spiral": spiral.text()}
    points = run_descriptions(cases, corners, LA_BENCHES, workers, config)
    return corner_rows(points, corners, lambda point: spirals[point.name], la_figures)


# the low-frequency loss (issue 11, item 4)

def loss_candidates(text):
    """Each candidate's label, words and description. Resistor values are nominal, at 260 ohm/sq."""
    def rb1(resistance):
        return edit_instance(text, "RB1", parameters=rppd_parameters(resistance))

    def series_decoupling(resistance):
        edited = text
        for name, net in (("CB1", "VB1"), ("CB3", "VB3")):
            edited = edit_instance(edited, name, pins={"A": f"{net}R", "B": f"{net}R"})
            edited = add_instance(edited, f"loss in series with {name}", f"R{name}", "resistor",
                                  rppd_parameters(resistance), {"PLUS": net, "MINUS": f"{net}R", "B": "VSS"})
        return edited

    def shunt(port, resistance, base=text):
        return add_instance(base, f"low-frequency loss, {port} to VSS", f"RL{port[2:]}", "resistor",
                            rppd_parameters(resistance), {"PLUS": port, "MINUS": "VSS", "B": "VSS"})

    candidates = [("none", "none", text)]
    candidates += [(f"rb1_{r}", f"RB1 {r / 1000:g} kohm", rb1(r)) for r in (10000, 5000, 2000, 1000)]
    candidates += [(f"cb_series_{r}", f"{r} ohm in series with CB1 and CB3", series_decoupling(r))
                   for r in (200, 1000)]
    candidates += [(f"rfout_{r}", f"RFOUT to VSS {r / 1000:g} kohm", shunt("RFOUT", r))
                   for r in (10000, 5000, 2000, 1800, 1500, 1000)]
    candidates += [(f"rfin_{r}", f"RFIN to VSS {r / 1000:g} kohm", shunt("RFIN", r)) for r in (5000, 2000)]
    candidates += [("rfout_2000_rb1_2000", "RFOUT to VSS 2 kohm and RB1 2 kohm", shunt("RFOUT", 2000, rb1(2000)))]
    return candidates


STABILITY_COLUMNS = (("loss", "{}"), ("corner", "{}"), ("mu 0.1GHz", "{:.5f}"), ("mu_min", "{:.5f}"),
                     ("at GHz", "{:.3g}"), ("mu' 0.1GHz", "{:.5f}"), ("NF dB", "{:.3f}"), ("dNF dB", "{:+.3f}"),
                     ("S21 dB", "{:.2f}"), ("dS21 dB", "{:+.3f}"), ("S11 dB", "{:.2f}"), ("S22 dB", "{:.2f}"))


def stability_figures(figures):
    return {"mu 0.1GHz": figures["sp.mu_low"], "mu_min": figures["sp.mu_min"], "at GHz": figures["sp.mu_min_ghz"],
            "mu' 0.1GHz": figures["sp.mu_prime_low"], "NF dB": figures["noise.nf_max_db"],
            "S21 dB": figures["sp.s21_db"], "S11 dB": figures["sp.s11_max_db"], "S22 dB": figures["sp.s22_max_db"]}


def with_costs(rows, reference="none"):
    """Each row's NF and S21 against the reference's at the same corner; with no reference, an error row."""
    base = {row["corner"]: row for row in rows if row["label"] == reference and "error" not in row}
    costed = []
    for row in rows:
        if "error" in row:
            costed.append(row)
        elif row["corner"] not in base:
            costed.append(dict(row, error=f"no {reference} row at {row['corner']} to cost against"))
        else:
            costed.append(dict(row, **{"dNF dB": row["NF dB"] - base[row["corner"]]["NF dB"],
                                       "dS21 dB": row["S21 dB"] - base[row["corner"]]["S21 dB"]}))
    return costed


def cheapest(rows, corners=STABILITY_CORNERS, least_mu=LEAST_MU, nf_rise=NF_RISE_DB, nf_corner=NF_CORNER):
    """The loss with mu at 0.1 GHz of at least least_mu at every corner and NF at nf_corner rising by at most
    nf_rise, that loses the least S21 at its worst corner. With none, the one with the highest least mu among
    those within the NF rise. Returns the label, whether it met both, and its least mu."""
    by_label = {}
    for row in rows:
        by_label.setdefault(row["label"], []).append(row)
    judged = []
    for label, group in by_label.items():
        if any("error" in row for row in group) or sorted(row["corner"] for row in group) != sorted(corners):
            continue
        nf = [row["dNF dB"] for row in group if row["corner"] == nf_corner]
        least = min(row["mu 0.1GHz"] for row in group)
        judged.append((label, least, max(-row["dS21 dB"] for row in group), nf[0] if nf else math.inf))
    within = [entry for entry in judged if entry[3] <= nf_rise]
    met = [entry for entry in within if entry[1] >= least_mu]
    if met:
        label, least, _, _ = min(met, key=lambda entry: (entry[2], entry[3]))
        return label, True, least
    if not within:
        raise StudyError(f"no candidate keeps NF at {nf_corner} within {nf_rise:g} dB at every corner's run")
    label, least, _, _ = max(within, key=lambda entry: entry[1])
    return label, False, least


def stability_study(corners=STABILITY_CORNERS, workers=2):
    """mu at 0.1 GHz with each low-frequency loss, and its cost in NF, S21, S11 and S22."""
    targets = BASE_TARGETS.read_text()
    cases, words = [], {}
    for label, text_words, text in loss_candidates(lossless(DESCRIPTION.read_text())):
        point = Point(f"loss_{label}")
        cases.append((point, text, targets))
        words[point.name] = {"label": label, "loss": text_words}
    points = run_descriptions(cases, corners, STABILITY_BENCHES, workers)
    return with_costs(corner_rows(points, corners, lambda point: words[point.name], stability_figures))


def table(rows, columns):
    """Rows as a plain text table; a failed row prints its error after its first two cells."""
    heads = [head for head, _ in columns]
    cells = []
    for row in rows:
        if "error" in row:
            cells.append([str(row.get(heads[0], "")), str(row.get(heads[1], "")), "failed: " + row["error"]])
        else:
            cells.append([form.format(row[head]) for head, form in columns])
    widths = [max([len(head)] + [len(line[k]) for line in cells if len(line) == len(heads) or k < 2])
              for k, head in enumerate(heads)]
    lines = ["  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip()]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells]
    return "\n".join(lines)


def run_part(part, workers, chosen):
    """One part of the study, its results saved and its wall time kept; true where some point failed."""
    start = time.monotonic()
    failed = False
    if part in ("sweeps", "pick", "chosen"):
        points = {"sweeps": run_sweeps, "pick": run_pick, "chosen": run_chosen}[part](workers=workers)
        for point in points:
            if point.error:
                print(point.name, "failed:", point.error)
        failed = part == "chosen" and any(point.error for point in points)
    elif part == "la":
        rows = la_study(workers=workers, **chosen)
        save_rows("la", rows)
        print(table(rows, LA_COLUMNS))
        failed = any("error" in row for row in rows)
    elif part == "stability":
        rows = stability_study(workers=workers, **chosen)
        save_rows("stability", rows)
        print(table(rows, STABILITY_COLUMNS))
        failed = any("error" in row for row in rows)
        label, met, least = cheapest(rows, chosen.get("corners", STABILITY_CORNERS))
        words = "meets" if met else "misses"
        print(f"cheapest loss: {label}, least mu at {LOW_GHZ:g} GHz {least:.4f}; it {words} mu >= {LEAST_MU:g} "
              f"at every corner with NF at {NF_CORNER} up by at most {NF_RISE_DB:g} dB")
    else:
        bias_study(workers)
    record_time(part, time.monotonic() - start)
    print(f"{part}: {time.monotonic() - start:.0f} s")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LNA's sizing study on the schematic.")
    parser.add_argument("point", nargs="*", help="NAME or NAME:key=value,key=value, a quick look at points")
    parser.add_argument("--corners", default=",".join(STUDY_CORNERS))
    parser.add_argument("--benches", default=",".join(FAST_BENCHES))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--sweeps", action="store_true", help="the one-factor sweeps around the defaults")
    parser.add_argument("--pick", action="store_true", help="the candidates with P1dB and IIP3, and the pick")
    parser.add_argument("--chosen", action="store_true", help="every bench of the defaults at four corners")
    parser.add_argument("--document", action="store_true", help="write doc/lna_sizing.rst from the results")
    parser.add_argument("--la", action="store_true", help="La's four cases (issue 11, item 2)")
    parser.add_argument("--stability", action="store_true", help="the low-frequency loss (issue 11, item 4)")
    parser.add_argument("--bias", action="store_true",
                        help="compare the bias laws at the corners and crossings, then run the pick's start-up")
    args = parser.parse_args(argv)

    parts = [part for part in ("sweeps", "pick", "la", "stability", "chosen", "bias") if getattr(args, part)]
    if parts or args.document:
        chosen = {} if args.corners == parser.get_default("corners") else {"corners": tuple(args.corners.split(","))}
        try:
            failed = any([run_part(part, args.workers, chosen) for part in parts])
            if args.document:
                print("wrote", document())
        except StudyError as error:
            print("study:", error, file=sys.stderr)
            return 1
        return 1 if failed else 0

    corners = args.corners.split(",")
    config = str(bias_config().relative_to(ROOT)) if set(corners) & set(lna.CROSSINGS) else CONFIG
    points = []
    for text in args.point:
        name, _, words = text.partition(":")
        overrides = {}
        for word in filter(None, words.split(",")):
            key, value = word.split("=")
            overrides[key] = choice_value(key, value)
        points.append(Point(name, overrides))
    run_points(points, corners, tuple(args.benches.split(",")), args.workers, config)
    for point in points:
        if point.error:
            print(point.name, "failed:", point.error)
        for corner, figures in point.figures.items():
            print(point.name, corner, " ".join(f"{k.split('.')[1]}={v:.4g}" for k, v in sorted(figures.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
