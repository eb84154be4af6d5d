"""The LNA's sizing study on the schematic, run through signoff sim."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfcells.sizing import lna  # noqa: E402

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
    worst = None
    for corner in corners:
        for row, (figure, least, most) in limits.items():
            if figure not in figures.get(corner, {}):
                raise StudyError(f"no {figure} at {corner}")
            margin = bias_margin_db(row, figures[corner][figure], least, most)
            if worst is None or margin < worst[0]:
                worst = (margin, row, corner)
    if worst is None:
        raise StudyError("no corner to judge")
    return worst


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
    return points


def choice_value(key, text):
    """A value of the sizing's Choices from the command line, in the type of its default."""
    default = getattr(lna.Choices(), key)
    if isinstance(default, str):
        return text
    if isinstance(default, int) and not isinstance(default, bool):
        return int(text)
    return float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LNA's sizing study on the schematic.")
    parser.add_argument("point", nargs="*", help="NAME or NAME:key=value,key=value, a quick look at points")
    parser.add_argument("--corners", default=",".join(STUDY_CORNERS))
    parser.add_argument("--benches", default=",".join(FAST_BENCHES))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--bias", action="store_true",
                        help="compare the bias laws at the corners and crossings, then run the pick's start-up")
    args = parser.parse_args(argv)

    if args.bias:
        try:
            bias_study(args.workers)
        except StudyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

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
