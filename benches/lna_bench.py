"""One of the LNA's benches under signoff: python benches/lna_bench.py BENCH [--long]"""

import argparse
import os
import re
import string
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

# This project's rfcells comes first. The editable install points at the checkout that created .venv, so a copy
# of the project with a planted fault would otherwise run the original's arithmetic.
FOLDER = Path(__file__).resolve().parent
sys.path.insert(0, str(FOLDER.parent))

from rfcells import rf  # noqa: E402
TARGETS = FOLDER / "lna_targets.toml"
BENCHES = ("op", "startup", "sp", "noise", "p1db", "iip3", "midpoint")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CELL = "lna"
INSTANCE = "xdut"
SPIRAL = "inductor2"

FAILED = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|is not available|no such vector|"
                    r"unknown subckt|could not find|can't find|cannot open|not found", re.IGNORECASE | re.MULTILINE)

P1DB_HZ = 2.44e9
TONES_HZ = (2.43e9, 2.45e9)
COMMON_HZ = 10e6
SETTLE_S = 100e-9
SHORT_SETTLE_S = 30e-9


@dataclass(frozen=True)
class Form:
    """Levels in dBm and transient timing of one form of a transient bench."""
    levels: tuple
    step: float
    stop: float
    windows: tuple


# The first p1db level is the small-signal reference. The short form steps 4 dB from just under the locked limit
# of -20 dBm at a 5 ps step after 30 ns, the long one 1 dB over the whole curve at 2 ps with three windows.
P1DB_WINDOW_S = 50 / P1DB_HZ
P1DB_SHORT = Form((-40, -22, -18, -14), 5e-12, SHORT_SETTLE_S + P1DB_WINDOW_S,
                  ((SHORT_SETTLE_S, SHORT_SETTLE_S + P1DB_WINDOW_S),))
P1DB_LONG = Form((-40,) + tuple(range(-30, -5)), 2e-12, 300e-9,
                 ((SETTLE_S, SETTLE_S + P1DB_WINDOW_S), (200e-9, 200e-9 + P1DB_WINDOW_S),
                  (300e-9 - P1DB_WINDOW_S, 300e-9)))

# Tone levels are each tone's available power, the first two making the figures in both forms. Two tones of
# -35 dBm peak 6 dB higher, which keeps the pair more than 15 dB below the locked P1dB limit. The short form keeps
# the 2 ps step: at 5 ps the IM3 product at -40 dBm sank into the integration error on the block (slope 2.13
# against 3.01 at 2 ps, at tt).
IIP3_SHORT = Form((-40, -35), 2e-12, SHORT_SETTLE_S + 100e-9, ((SHORT_SETTLE_S, SHORT_SETTLE_S + 100e-9),))
IIP3_LONG = Form((-40, -35, -45, -30, -25), 2e-12, 400e-9, ((200e-9, 300e-9), (250e-9, 350e-9), (300e-9, 400e-9)))

# The midpoint's swing at the locked P1dB limit of -20 dBm, over whole periods after the tone has settled
MIDPOINT_NET = "D1"
MIDPOINT_WINDOW_S = 20 / P1DB_HZ
MIDPOINT_SHORT = Form((-20,), 5e-12, SHORT_SETTLE_S + MIDPOINT_WINDOW_S,
                      ((SHORT_SETTLE_S, SHORT_SETTLE_S + MIDPOINT_WINDOW_S),))
MIDPOINT_LONG = Form((-20,), 2e-12, SETTLE_S + 5 * MIDPOINT_WINDOW_S, ((SETTLE_S, SETTLE_S + 5 * MIDPOINT_WINDOW_S),))


class BenchError(RuntimeError):
    """A run or a reading that gives no figure."""


@dataclass(frozen=True)
class Settings:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Branch:
    name: str
    current_ma: float
    spiral: tuple


def settings(environment=None):
    """What signoff hands a command bench, from its environment."""
    environment = os.environ if environment is None else environment
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise BenchError(f"signoff did not set {', '.join(missing)}")
    paths = [Path(environment[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"{folder} is not a folder")
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"unreadable supply or temperature: {error}") from None
    return Settings(paths[0], paths[1], folder, vdd, temperature)


def fill(bench, setup, coupling="", **values):
    """The bench's deck template with the header, netlist, supply, coupling lines and its own values put in."""
    template = string.Template((FOLDER / f"lna_{bench}.sp").read_text())
    try:
        return template.substitute(HEADER=setup.header, NETLIST=setup.netlist, VDD=f"{setup.vdd:g}",
                                   COUPLING=coupling, **values)
    except (KeyError, ValueError) as error:
        raise BenchError(f"benches/lna_{bench}.sp has a placeholder with no value: {error}") from None


def spiceinit(header_text):
    """ngspice's start-up lines: one thread, and the kit's OSDI models, found beside the header's MOS library."""
    found = re.search(r'^\s*\.lib\s+"?(\S+?)/models/cornerMOSlv\.lib', header_text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise BenchError("the header names no cornerMOSlv.lib, so the kit's OSDI folder is unknown")
    osdi = Path(found.group(1)) / "osdi"
    missing = [name for name in OSDI if not (osdi / name).is_file()]
    if missing:
        raise BenchError(f"{osdi} has no {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


class KitNgspice(NGspiceSimulator):
    """spicelib's ngspice without a compatibility mode, since the kit's cards are written for ngspice itself."""


KitNgspice.set_compatibility_mode(None)


def simulate(deck_text, setup, name, raws):
    """Run a deck in the bench's folder and return its raw files, read; any ngspice error fails."""
    folder = setup.folder.resolve()
    (folder / ".spiceinit").write_text(spiceinit(setup.header.read_text()))
    for raw in raws:
        (folder / raw).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    os.environ["OMP_NUM_THREADS"] = "1"
    status = KitNgspice.run(deck, cwd=folder, exe_log=True)
    logs = [deck.with_suffix(".exe.log"), deck.with_suffix(".log")]
    output = "".join(log.read_text(errors="replace") for log in logs if log.is_file())
    failed = FAILED.search(output)
    if status != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit status {status}"
        raise BenchError(f"ngspice failed on {deck} ({reason}):\n{output[-3000:]}")
    return [read_raw(folder / raw) for raw in raws]


def read_raw(path):
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    # spicelib reads the data only when a vector is asked for, so every vector is read here
    try:
        raw = RawRead(path, verbose=False)
        for plot in raw.plots:
            for name in plot.get_trace_names():
                plot.get_wave(name)
    except Exception as error:
        raise BenchError(f"{path} is not a readable raw file: {error}") from None
    if raw.get_nr_plots() == 0:
        raise BenchError(f"{path} holds no plot")
    return raw


def vector(plot, name):
    """One vector of a raw file's plot, by name in any case."""
    names = [trace.casefold() for trace in plot.get_trace_names()]
    if name.casefold() not in names:
        raise BenchError(f"the raw file has no vector {name}, only {', '.join(plot.get_trace_names())}")
    values = np.asarray(plot.get_wave(name))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"vector {name} is empty or not a number")
    return values


def axis(plot):
    """The plot's sweep, its first vector. spicelib 1.6.4's get_axis refuses the plots that ngspice's write makes."""
    names = plot.get_trace_names()
    if not names or names[0].casefold() not in ("time", "frequency"):
        raise BenchError(f"the raw file's plot has no time or frequency sweep, only {', '.join(names)}")
    values = np.real(np.asarray(plot.get_trace(0).get_wave()))
    if values.size == 0:
        raise BenchError("the raw file's plot has no sweep")
    return values


def read_targets(path=TARGETS):
    """The branches and the currents that the sizing code asked for."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the sizing code has not written the branch targets")
    try:
        data = tomllib.loads(path.read_text())
        branches = [Branch(entry["name"], float(entry["current_ma"]), tuple(entry["spiral"]))
                    for entry in data["branch"]]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} is not a list of [[branch]] with name, current_ma and spiral: {error}") from None
    for branch in branches:
        if len(branch.spiral) != 2 or branch.current_ma <= 0:
            raise BenchError(f"branch {branch.name} needs two spiral nets and a positive current")
    if not branches or len({branch.name for branch in branches}) != len(branches):
        raise BenchError(f"{path} names no branch, or one twice")
    return branches


def cell_lines(netlist_text, cell=CELL):
    """The instance lines of one subcircuit, continuations joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return lines


def spiral_instance(netlist_text, nets, cell=CELL):
    """The one inductor2 instance of the cell between the two nets, in either order, and whether it is reversed.

    Net names compare in any case, as ngspice reads them.
    """
    wanted = [net.casefold() for net in nets]
    matches = []
    for line in cell_lines(netlist_text, cell):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2 or plain[-1].lower() != SPIRAL:
            continue
        terminals = [net.casefold() for net in plain[:-1]]
        if len(terminals) != 3:
            raise BenchError(f"spiral {words[0]} has {len(terminals)} terminals, not p m sub")
        if {terminals[0], terminals[1]} == set(wanted) and terminals[0] != terminals[1]:
            matches.append((words[0], terminals[0] != wanted[0]))
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} {SPIRAL} instances of {cell} lie between {nets[0]} and {nets[1]}, "
                         f"not one")
    return matches[0]


def coupling_lines(netlist_text, path, cell=CELL):
    """K lines between the cell's spirals from the coupling file that pex wrote, or none on a schematic.

    pex writes every spiral with shunt=0 and the netlister never does, so that word tells the extraction apart.
    signoff renumbers the instances, so each spiral is found again by its port nets.
    """
    spirals = []
    for line in cell_lines(netlist_text, cell):
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and plain and plain[-1].lower() == SPIRAL:
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            spirals.append(values.get("shunt", "1"))
    try:
        extracted = [float(shunt) == 0 for shunt in spirals]
    except ValueError:
        raise BenchError(f"a spiral of {cell} has an unreadable shunt value: {', '.join(spirals)}") from None
    if not any(extracted):
        return ""
    if not all(extracted):
        raise BenchError(f"{cell} mixes extracted spirals with schematic ones")

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing, so the extracted spirals of {cell} have no coupling")
    try:
        pairs = [(tuple(pair["first"]), tuple(pair["second"]), float(pair["k"]))
                 for pair in tomllib.loads(path.read_text()).get("pair", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path} is not a list of [[pair]] with first, second and k: {error}") from None
    count = len(spirals)
    if len(pairs) != count * (count - 1) // 2:
        raise BenchError(f"{path} couples {len(pairs)} pairs, and {cell}'s {count} spirals make "
                         f"{count * (count - 1) // 2}")
    lines = []
    for index, (first, second, k) in enumerate(pairs, 1):
        (one, one_reversed), (other, other_reversed) = (spiral_instance(netlist_text, nets, cell)
                                                        for nets in (first, second))
        # a spiral found with its nets the other way round turns its dot, and so the sign of k
        if one_reversed != other_reversed:
            k = -k
        if not abs(k) < 1:
            raise BenchError(f"{path} couples {one} and {other} with k = {k:g}")
        lines.append(f"Kcoupling{index} L.{INSTANCE}.{one}.L1 L.{INSTANCE}.{other}.L1 {k:.6g}")
    return "\n".join(lines)


def cell_ports(netlist_text, cell=CELL):
    """The ports of one subcircuit, from its .subckt line and any continuations."""
    ports, inside = None, False
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].strip()
        if inside and line.startswith("+"):
            ports += line[1:].split()
            continue
        words = line.split()
        inside = len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower()
        if inside:
            ports = words[2:]
    if ports is None:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return [word for word in ports if "=" not in word]


def require_net(netlist_text, net, cell=CELL):
    """An inner net of the cell that some instance joins.

    ngspice gives a name that nothing joins a node of its own, and a port has no inner name to probe.
    """
    wanted = net.casefold()
    if wanted in (port.casefold() for port in cell_ports(netlist_text, cell)):
        raise BenchError(f"{net} is a port of {cell}, not an inner net")
    for line in cell_lines(netlist_text, cell):
        if any(word.casefold() == wanted for word in line.split()[1:] if "=" not in word):
            return
    raise BenchError(f"no instance of {cell} joins the net {net}")


def op_bench(setup, long=False, targets=TARGETS):
    branches = read_targets(targets)
    netlist = setup.netlist.read_text()
    spirals = {branch.name: spiral_instance(netlist, branch.spiral) for branch in branches}
    (raw,) = simulate(fill("op", setup), setup, "lna_op", ["op.raw"])

    figures = {"idd_ma": -1e3 * float(vector(raw, "i(vsup)")[0])}
    measured = {}
    for branch in branches:
        instance, reversed_ = spirals[branch.name]
        # each spiral's current runs from its p through L1 to m; the targets list the nets in the current's sense
        current = 1e3 * float(vector(raw, f"i(l.{INSTANCE}.{instance.lower()}.l1)")[0])
        measured[branch.name] = -current if reversed_ else current
        figures[f"{branch.name.lower()}_ma"] = measured[branch.name]
    figures["mirror_err_pct"] = rf.mirror_error_pct(measured, {branch.name: branch.current_ma for branch in branches})
    return figures


def settled_current(plot, hold=2e-6):
    """Mean supply current in amperes over the last 2 us of a transient, from a uniform resampling."""
    time = axis(plot)
    current = -np.real(vector(plot, "i(vsup)"))
    end = time[-1]
    if end - time[0] < hold:
        raise BenchError("the transient is shorter than its settling window")
    grid = np.linspace(end - hold, end, 201)
    return float(np.mean(np.interp(grid, time, current)))


def startup_bench(setup, long=False):
    raws = simulate(fill("startup", setup), setup, "lna_startup",
                    ["startup_op.raw", "startup_fast.raw", "startup_slow.raw"])
    operating = -float(vector(raws[0], "i(vsup)")[0])
    fast, slow = (settled_current(raw) for raw in raws[1:])
    return {"idd_err_pct": rf.startup_error_pct((fast, slow), operating),
            "idd_op_ma": 1e3 * operating, "idd_fast_ma": 1e3 * fast, "idd_slow_ma": 1e3 * slow}


def two_port(plot):
    return rf.network(axis(plot), *(vector(plot, name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")))


def sp_bench(setup, long=False):
    band, wide, ac = simulate(fill("sp", setup), setup, "lna_sp", ["sp_band.raw", "sp_wide.raw", "ac_band.raw"])
    frequency = axis(band)
    s = {name: vector(band, name) for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")}
    if not np.allclose(axis(ac), frequency, rtol=1e-9):
        raise BenchError("the .ac and .sp sweeps differ in frequency")
    s11_ac, s21_ac = rf.s_from_terminated_ac(vector(ac, "v(rfin)"), vector(ac, "v(rfout)"), vector(ac, "v(source)"))
    s11 = rf.in_band(frequency, s["s_1_1"])
    s21 = rf.in_band(frequency, s["s_2_1"])
    wide_two_port = two_port(wide)
    return {
        "s11_max_db": rf.worst_in_band(frequency, rf.db20(s["s_1_1"])),
        "s21_db": float(rf.db20(rf.at_frequency(frequency, s["s_2_1"], rf.CENTRE_HZ))),
        "s22_max_db": rf.worst_in_band(frequency, rf.db20(s["s_2_2"])),
        "s12_max_db": rf.worst_in_band(frequency, rf.db20(s["s_1_2"])),
        "ac_delta_db": max(rf.largest_difference_db(s11, rf.in_band(frequency, s11_ac)),
                           rf.largest_difference_db(s21, rf.in_band(frequency, s21_ac))),
        "mu_min": rf.smallest_mu(wide_two_port),
        "mu_min_ghz": float(wide_two_port.f[np.argmin(rf.mu_factor(wide_two_port))] / 1e9),
    }


def noise_bench(setup, long=False):
    # dtemp sets the source resistor's temperature apart from the corner's, so that it sits at 290 K
    dtemp = rf.T0_KELVIN - 273.15 - setup.temperature
    source, noiseless = simulate(fill("noise", setup, DTEMP=f"{dtemp:.6g}"), setup, "lna_noise",
                                 ["noise_source.raw", "noise_noiseless.raw"])
    frequency = axis(source)
    if not np.allclose(axis(noiseless), frequency, rtol=1e-9):
        raise BenchError("the two noise runs differ in frequency")
    nf = rf.noise_figure_db(np.real(vector(source, "inoise_spectrum")))
    nf_added = rf.noise_figure_added_source_db(np.real(vector(noiseless, "inoise_spectrum")))
    return {"nf_max_db": rf.worst_in_band(frequency, nf),
            "nf_delta_db": rf.largest_difference_db(10 ** (rf.in_band(frequency, nf) / 20),
                                                    10 ** (rf.in_band(frequency, nf_added) / 20))}


def transient_runs(bench, setup, form, start):
    """The output waveform at each level of a transient bench, in the order of the form's levels."""
    amplitudes = " ".join(f"{rf.source_amplitude(level):.9g}" for level in form.levels)
    # ngspice saves its first point a little after tstart, and may end a rounding short of tstop
    deck = fill(bench, setup, AMPLITUDES=amplitudes, STEP=f"{form.step:.6g}", STOP=f"{form.stop + form.step:.12g}",
                START=f"{start - 10 * form.step:.12g}")
    (raw,) = simulate(deck, setup, f"lna_{bench}", [f"{bench}.raw"])
    if raw.get_nr_plots() != len(form.levels):
        raise BenchError(f"{bench}.raw holds {raw.get_nr_plots()} runs for {len(form.levels)} levels")
    return [(axis(plot), np.real(vector(plot, "v(rfout)"))) for plot in raw.plots]


def p1db_bench(setup, long=False):
    form = P1DB_LONG if long else P1DB_SHORT
    runs = transient_runs("p1db", setup, form, min(start for start, _ in form.windows))
    figures = {}
    points = []
    for start, stop in form.windows:
        output = [rf.dbm(rf.tone_amplitude(time, signal, P1DB_HZ, start, stop)) for time, signal in runs]
        points.append((rf.input_p1db(form.levels, output), output[0] - form.levels[0]))
    figures["p1db_in_dbm"], figures["gain_db"] = points[0]
    if long:
        figures["p1db_window_spread_db"] = max(p for p, _ in points) - min(p for p, _ in points)
    return figures


def two_tone_sides(runs, levels, start, stop):
    """Per side, the intercept at the first level and the IM3 slope to the second, from two runs."""
    lower_im3, upper_im3 = rf.im3_frequencies(*TONES_HZ)
    sides = []
    for tone, im3 in ((TONES_HZ[0], lower_im3), (TONES_HZ[1], upper_im3)):
        fundamental = [rf.dbm(rf.tone_amplitude(time, signal, tone, start, stop)) for time, signal in runs]
        product = [rf.dbm(rf.tone_amplitude(time, signal, im3, start, stop)) for time, signal in runs]
        sides.append(rf.intercept(levels, fundamental, product))
    return sides


def iip3_bench(setup, long=False):
    form = IIP3_LONG if long else IIP3_SHORT
    for start, stop in form.windows:
        if abs((stop - start) * COMMON_HZ - round((stop - start) * COMMON_HZ)) > 1e-6:
            raise BenchError("an IIP3 window is not whole periods of 10 MHz")
    runs = transient_runs("iip3", setup, form, min(start for start, _ in form.windows))

    # the worse side: the lower intercept, and the slope farther from 3
    start, stop = form.windows[0]
    lower, upper = two_tone_sides(runs[:2], form.levels[:2], start, stop)
    figures = dict(zip(("iip3_dbm", "im3_slope"), rf.worse_side(lower, upper)))
    figures["iip3_lower_dbm"], figures["iip3_upper_dbm"] = lower[0], upper[0]
    if long:
        by_level = sorted(range(len(runs)), key=lambda index: form.levels[index])
        for first, second in zip(by_level, by_level[1:]):
            pair = [runs[first], runs[second]]
            levels = (form.levels[first], form.levels[second])
            iip3, slope = rf.worse_side(*two_tone_sides(pair, levels, start, stop))
            label = f"{-levels[0]:g}"
            figures[f"iip3_from_m{label}_dbm"], figures[f"im3_slope_from_m{label}"] = iip3, slope
        windows = [rf.worse_side(*two_tone_sides(runs[:2], form.levels[:2], *window))[0] for window in form.windows]
        figures["iip3_window_spread_db"] = max(windows) - min(windows)
    return figures


def midpoint_bench(setup, long=False, net=MIDPOINT_NET):
    """The swing of an inner net from .ac and from a transient, both in mV peak, and its impedance at 2.44 GHz."""
    require_net(setup.netlist.read_text(), net)
    form = MIDPOINT_LONG if long else MIDPOINT_SHORT
    (start, _), = form.windows
    deck = fill("midpoint", setup, NET=net, AMPLITUDE=f"{rf.source_amplitude(form.levels[0]):.9g}",
                STEP=f"{form.step:.6g}", STOP=f"{form.stop + form.step:.12g}", START=f"{start - 10 * form.step:.12g}")
    plots = simulate(deck, setup, "lna_midpoint", ["midpoint_swing.raw", "midpoint_tran.raw", "midpoint_z.raw"])
    return midpoint_figures(*plots, net, form.windows[0])


def midpoint_figures(swing, transient, impedance, net, window):
    """The midpoint's figures from its three runs: the .ac swing, the transient and the .ac impedance."""
    name = f"v({INSTANCE}.{net})"
    for plot in (swing, impedance):
        frequency = axis(plot)
        if frequency.size != 1 or abs(frequency[0] / P1DB_HZ - 1) > 1e-9:
            raise BenchError(f"the midpoint's .ac ran at {frequency} Hz, not at {P1DB_HZ:g} Hz alone")
    z = complex(vector(impedance, name)[0])
    tone = rf.tone_amplitude(axis(transient), np.real(vector(transient, name)), P1DB_HZ, *window)
    return {"mid_swing_mv": 1e3 * tone, "mid_swing_ac_mv": 1e3 * abs(complex(vector(swing, name)[0])),
            "mid_z_re_ohm": z.real, "mid_z_im_ohm": z.imag}


RUNNERS = {"op": op_bench, "startup": startup_bench, "sp": sp_bench, "noise": noise_bench, "p1db": p1db_bench,
           "iip3": iip3_bench, "midpoint": midpoint_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--long", action="store_true", help="more levels and windows, for the datasheet")
    parser.add_argument("--targets", default=TARGETS, help="branch currents for the op bench")
    parser.add_argument("--net", default=MIDPOINT_NET, help="the net of the block that the midpoint bench probes")
    args = parser.parse_args(argv)

    try:
        setup = settings()
        if args.bench == "op":
            figures = op_bench(setup, args.long, args.targets)
        elif args.bench == "midpoint":
            figures = midpoint_bench(setup, args.long, args.net)
        else:
            figures = RUNNERS[args.bench](setup, args.long)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise BenchError(f"{name} is not a number")
    except (BenchError, rf.FigureError, OSError) as error:
        print(f"error: lna_bench {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
