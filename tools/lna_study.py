"""The LNA's sizing study on the schematic, run through signoff sim."""

import argparse
import os
import re
import subprocess
import sys
import time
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LNA's sizing study on the schematic.")
    parser.add_argument("point", nargs="*", help="NAME or NAME:key=value,key=value, a quick look at points")
    parser.add_argument("--corners", default=",".join(STUDY_CORNERS))
    parser.add_argument("--benches", default=",".join(FAST_BENCHES))
    parser.add_argument("--workers", type=int, default=8)
    args = parser.parse_args(argv)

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
