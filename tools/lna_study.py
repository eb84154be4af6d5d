"""The LNA's sizing study on the schematic, run through signoff sim."""

import argparse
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

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfcells.sizing import lna  # noqa: E402
from rfcells.spiral import pi_model  # noqa: E402

CONFIG = "signoff/lna.toml"
STUDY = ROOT / "build" / "study"
FAST_BENCHES = ("op", "sp", "noise")
STUDY_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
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


def build(point):
    """Sizing with the point's choices, then the block's netlist from its description."""
    start = time.monotonic()
    point.folder.mkdir(parents=True, exist_ok=True)
    choices = replace(lna.Choices(), **point.overrides)
    point.sizes = lna.size(point.folder / "sizing", choices)
    description = point.folder / "lna.toml"
    description.write_text(lna.description(point.sizes))
    point.targets.write_text(lna.targets(point.sizes))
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


def attempt(step, point, *arguments):
    """A point whose sizing or bench fails keeps its error and drops out of the study's picks."""
    if point.error:
        return point
    try:
        step(point, *arguments)
    except (StudyError, lna.SizingError) as error:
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
PICK_ROWS = ("s11_band", "s21", "nf", "p1db", "iip3")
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
          tuple((f"{15 * rows}", {"m1_rows": rows, "m1_fingers": 3 * rows}) for rows in (6, 7, 8, 9, 10))),
    Sweep("m1_finger", "M1's finger width at 120 um in all", "finger um",
          tuple((f"{width:g}, {rows} rows of {fingers // rows}",
                 {"m1_finger_width": width, "m1_fingers": fingers, "m1_rows": rows})
                for width, fingers, rows in ((3.0, 40, 8), (4.0, 30, 10), (5.0, 24, 8), (6.0, 20, 5),
                                             (7.5, 16, 4)))),
    Sweep("m1_current", "M1's current through the budget at tt, M3 held", "budget mA",
          tuple((f"{budget:g}", {"idd_budget_ma": budget}) for budget in (4.1, 4.3, 4.5, 4.7)),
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

# The committed sizing of issue 10 and the best points of the one-factor runs, against the defaults
CANDIDATES = (
    ("first_cut", {"m1_rows": 6, "cex": 0.20e-12, "cin": 4.0e-12, "rd": 500.0}),
    ("rows8_rd700", {"cin": 4.0e-12, "rd": 700.0}),
    ("rows8_budget43", {"idd_budget_ma": 4.3}),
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
    """The smallest margin of the named rows over the corners, with its row and corner."""
    worst = None
    for corner in sorted(figures):
        for name in names:
            figure, least, most = rows[name]
            if figure not in figures[corner]:
                raise StudyError(f"no {figure} at {corner}")
            value = margin(figures[corner][figure], least, most)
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
    points, notes = run_study_points(named, SWEEP_CORNERS, FAST_BENCHES + ("p1db", "iip3"), workers)
    save("pick", points, notes)
    chosen = pick(points, limits())
    print(f"picked {chosen.name}")
    return points


def run_chosen(workers=4):
    """Every bench of the defaults at the four corners of signoff/lna.toml."""
    points, notes = run_study_points([("chosen", {})], STUDY_CORNERS, ALL_BENCHES, workers)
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


SWEEP_FIGURES = (("NF", "noise.nf_max_db"), ("S21", "sp.s21_db"), ("S11", "sp.s11_max_db"))


def sweep_table(sweep, entries):
    heads = [sweep.column]
    for corner in sweep.corners:
        heads += [f"{label} {corner}" for label, _ in SWEEP_FIGURES]
        if sweep.name == "m1_current":
            heads.append(f"IDD {corner}")
        if "p1db" in sweep.benches:
            heads.append(f"P1dB {corner}")
    heads += ["M1 mA", "Lg nH", "Lg Q 85 C", "Cc fF"]
    rows = []
    for index, (label, _) in enumerate(sweep.values):
        entry = entries.get(point_name(sweep, index))
        if entry is None:
            raise StudyError(f"the sweep results hold no {point_name(sweep, index)}")
        if entry["error"]:
            rows.append([label] + ["fails"] * (len(heads) - 2) + [entry["error"].split(": ", 1)[-1][:80]])
            continue
        row = [label]
        for corner in sweep.corners:
            figures = entry["figures"][corner]
            row += [number_text(figures[key]) for _, key in SWEEP_FIGURES]
            if sweep.name == "m1_current":
                row.append(number_text(figures["op.idd_ma"]))
            if "p1db" in sweep.benches:
                row.append(number_text(figures["p1db.p1db_in_dbm"]))
        notes = entry["sizing"]
        row += [number_text(notes["m1_ma"]), number_text(notes["lg_nh"]), number_text(notes["lg_q85"]),
                number_text(notes["cc_ff"], 1)]
        rows.append(row)
    return list_table(heads, rows)


def pick_table(entries, rows):
    heads = ["Point", "Choices against the defaults"]
    for corner in SWEEP_CORNERS:
        heads += [f"{name} {corner}" for name in PICK_ROWS]
    heads += ["Smallest margin"]
    lines = []
    for name, entry in entries.items():
        choices = ", ".join(f"{key} {value:g}" for key, value in entry["overrides"].items()) or "none"
        if entry["error"]:
            lines.append([name, choices] + ["fails"] * (len(heads) - 3) + [entry["error"][:80]])
            continue
        line = [name, choices]
        for corner in SWEEP_CORNERS:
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
                                       for value in values] + [f"{smallest:.{digits}g}"])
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


def extra_tables():
    return {}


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
    args = parser.parse_args(argv)

    try:
        for wanted, step in ((args.sweeps, run_sweeps), (args.pick, run_pick), (args.chosen, run_chosen)):
            if wanted:
                start = time.monotonic()
                points = step(workers=args.workers)
                print(f"{step.__name__}: {len(points)} points in {time.monotonic() - start:.0f} s")
                for point in points:
                    if point.error:
                        print(point.name, "failed:", point.error)
        if args.document:
            print("wrote", document())
    except StudyError as error:
        print("study:", error, file=sys.stderr)
        return 1
    if args.sweeps or args.pick or args.chosen or args.document:
        return 0

    points = []
    for text in args.point:
        name, _, words = text.partition(":")
        overrides = {}
        for word in filter(None, words.split(",")):
            key, value = word.split("=")
            overrides[key] = choice_value(key, value)
        points.append(Point(name, overrides))
    run_points(points, args.corners.split(","), tuple(args.benches.split(",")), args.workers)
    for point in points:
        if point.error:
            print(point.name, "failed:", point.error)
        for corner, figures in point.figures.items():
            print(point.name, corner, " ".join(f"{k.split('.')[1]}={v:.4g}" for k, v in sorted(figures.items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
