"""The LNA's sizing study on the schematic, run through signoff sim."""

import argparse
import importlib.util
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

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfcells import rf  # noqa: E402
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
    choices = replace(lna.Choices(), **point.overrides)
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
    names = [entry.get("name") for entry in tomllib.loads(text).get("instance", [])]
    if name in names:
        raise StudyError(f"the description has an instance {name} already")
    count = len(names)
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

    candidates = [("none", "none, as committed", text)]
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
    for label, text_words, text in loss_candidates(DESCRIPTION.read_text()):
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LNA's sizing study on the schematic.")
    parser.add_argument("point", nargs="*", help="NAME or NAME:key=value,key=value, a quick look at points")
    parser.add_argument("--corners", default=",".join(STUDY_CORNERS))
    parser.add_argument("--benches", default=",".join(FAST_BENCHES))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--la", action="store_true", help="La's four cases (issue 11, item 2)")
    parser.add_argument("--stability", action="store_true", help="the low-frequency loss (issue 11, item 4)")
    args = parser.parse_args(argv)

    if args.la or args.stability:
        chosen = {} if args.corners == parser.get_default("corners") else {"corners": tuple(args.corners.split(","))}
        failed = False
        if args.la:
            start = time.monotonic()
            rows = la_study(workers=args.workers, **chosen)
            print(table(rows, LA_COLUMNS))
            print(f"la_study: {time.monotonic() - start:.0f} s")
            failed = any("error" in row for row in rows)
        if args.stability:
            start = time.monotonic()
            rows = stability_study(workers=args.workers, **chosen)
            print(table(rows, STABILITY_COLUMNS))
            print(f"stability_study: {time.monotonic() - start:.0f} s")
            failed = failed or any("error" in row for row in rows)
            try:
                label, met, least = cheapest(rows, chosen.get("corners", STABILITY_CORNERS))
            except StudyError as error:
                print(f"cheapest loss: none, {error}")
                return 1
            words = "meets" if met else "misses"
            print(f"cheapest loss: {label}, least mu at {LOW_GHZ:g} GHz {least:.4f}; it {words} mu >= {LEAST_MU:g} "
                  f"at every corner with NF at {NF_CORNER} up by at most {NF_RISE_DB:g} dB")
        return 1 if failed else 0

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
