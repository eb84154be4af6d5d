"""Hand sizing of the LNA from ngspice runs at tt, written into the block's description.

python -m rfcells.sizing.lna --write designs/lna.toml prints the sizing and writes the description and the
currents that the op bench holds the mirrors to.
"""

import argparse
import functools
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from rfcells import kit as kits
from rfcells.spice import kit_models, model_header, read_figure, run_printed, run_spicelib
from rfcells.spiral import pi_model
from rfcells.spiral.process import HOT_TEMPERATURE, Process

KIT = "ihp-sg13g2"
COMMAND = "python -m rfcells.sizing.lna --write designs/lna.toml"
ROOT = Path(__file__).resolve().parents[2]
SPIRAL_LIBRARY = ROOT / "models" / "inductor2.lib"
TARGETS = ROOT / "benches" / "lna_targets.toml"

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
BOLTZMANN = 1.380649e-23
MICROMETRE = 1e-6

# corners of the sizing runs: transistor corner, supply, temperature, resistor and capacitor corners
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ", "typ"),
    "ss_hot": ("ss", 1.14, 85, "wcs", "wcs"),
    "ff_cold": ("ff", 1.26, -40, "bcs", "bcs"),
    "ff_hot": ("ff", 1.26, 85, "bcs", "bcs"),
}

# the crossings of the supply, temperature and corner ranges that the bias laws are compared at
CROSSINGS = {
    "ss_cold": ("ss", 1.14, -40, "wcs", "wcs"),
    "ff_hot_low": ("ff", 1.14, 85, "bcs", "bcs"),
    "sf": ("sf", 1.2, 27, "typ", "typ"),
    "fs": ("fs", 1.2, 27, "typ", "typ"),
    "ss_hot_bcs": ("ss", 1.14, 85, "bcs", "bcs"),
    "ff_cold_wcs": ("ff", 1.26, -40, "wcs", "wcs"),
}
CORNERS.update(CROSSINGS)

# the source paper's values, for comparison only
PAPER = (("La", "2.56 nH"), ("C2", "3 pF"), ("RB", "2 kohm"))

# MIM: the kit's area and edge capacitance, and the unit sides that the array takes
MIM_AREA = 1.5e-15  # F/um2
MIM_EDGE = 40e-18  # F/um
MIM_STEP = 0.01  # um

# iteration counts
REFINE_STEPS = 8
LEAST_DIODE = 1.0  # um, a mirror diode's finger
MIRROR_STEPS = 10
TANK_STEPS = 5
GAIN_STEPS = 8

# supply feed of the sp bench (review C5)
SUPPLY_INDUCTANCE = 1e-9
SUPPLY_RESISTANCE = 0.5
MATCH_TOLERANCE = 0.5  # ohm


@dataclass(frozen=True)
class Choices:
    """What the designer sets before the sizing runs, from the first-cut budget."""

    finger_width: float = 5.0  # um
    m1_finger_width: float = 5.0  # um, apart from the others because M1's gate resistance sets part of NF
    length: float = 0.13  # um
    m1_fingers: int = 30
    m1_rows: int = 10
    m2_rows: int = 4
    m2_row_fingers: tuple = (25, 30, 35, 40, 45, 50, 55, 60, 65, 70, 75)
    m3_fingers: int = 6
    cex: float = 0.15e-12
    # The retune draws Cex less the wiring beside it, but no less than this: at 105 fF the schematic's Ctot fell so
    # far that P1dB at ff_cold read -20.19 dBm.
    least_cex: float = 0.11e-12
    cc: float = 55e-15
    rd: float = 1000.0
    ld: float = 4.0e-9
    least_cd: float = 0.2e-12
    la_range: tuple = (4.0e-9, 5.0e-9)
    cin: float = 8.0e-12
    lg_families: tuple = ()  # (w um, s um, turns) for Lg from the first refinement on, for the study
    rb: float = 20e3
    bias_decoupling: float = 2.0e-12
    supply_decoupling: float = 20.0e-12
    idd_budget_ma: float = 4.4  # at tt
    p1db_in_dbm: float = -19.0
    s21_design_db: float = 15.0
    match_resistance: float = 650.0
    load_share: float = 0.7  # share of the buffer's drain signal current that reaches the load (review R5)
    buffer_margin: float = 1.3
    reference_ma: float = 0.04
    reference_ratio: int = 4  # K of the constant-gm reference
    output_loss: float = 1500.0  # ohm of rppd from RFOUT to VSS at the first-guess sheet, loss below the band; 0 none
    bias_law: str = "blend"  # one of BIAS_LAWS
    blend_share: float = 0.25  # share of the blend's current that its constant-gm core gives
    threshold_width: float = 3.0  # um a finger of the blend's threshold core nmos
    retune: str = "rfcells/sizing/lna_retune.toml"  # Lg, Ls and Cex from the extracted first stage; "" for none


# spiral families per role: (w um, s um, turns), searched by Q at 85 C with d solved for the inductance
FAMILIES = {
    "lg": [(w, 2.1, n) for w in (8, 10, 12, 14, 16) for n in (4, 5)],
    "ls": [(w, 2.1, n) for w in (12, 16, 19, 24) for n in (1, 2)],
    "la": [(w, 2.1, n) for w in (10, 12, 14, 16) for n in (2, 3)],
    "ld": [(w, 2.1, n) for w in (10, 12, 14, 16) for n in (2, 3)],
    "ld2": [(w, 2.1, n) for w in (8, 10, 12, 14) for n in (4, 5)],
}
LEAST_RESONANCE = 1.8 * FREQUENCY
# The PCell's fill block reaches about 20 um past the outer turn, and GFil.i caps its area.
FILL_MARGIN = 21.0  # um


class SizingError(RuntimeError):
    pass


@dataclass
class Spiral:
    w: float
    s: float
    d: float
    turns: int

    def size(self, process):
        return process.geometry.Spiral(self.w * MICROMETRE, self.s * MICROMETRE, self.d * MICROMETRE, self.turns)

    def line(self, name, p, m):
        return f"X{name} {p} {m} VSS inductor2 w={self.w:g}u s={self.s:g}u d={self.d:g}u nr_r={self.turns}"

    def outer(self):
        return self.d + 2 * self.turns * self.w + 2 * (self.turns - 1) * (self.s + 0.01)

    def text(self):
        return f"w {self.w:g} um, s {self.s:g} um, d {self.d:g} um, {self.turns} turns"


@dataclass
class Device:
    """One device alone at its bias, read from the operating point and a small-signal .ac."""

    current: float
    vgs: float
    gm: float
    gds: float
    vth: float
    cgg: float
    cgd: float
    cdd: float
    css: float
    rin: float

    @property
    def cgs(self):
        return self.cgg - self.cgd


@dataclass
class Sizes:
    choices: Choices
    m1_current: float = 0.0
    m3_current: float = 0.0
    m2_row_fingers: int = 50
    lg: Spiral = None
    ls: Spiral = None
    la: Spiral = None
    ld: Spiral = None
    ld2: Spiral = None
    cd: float = 0.0
    cc: float = 0.0
    co: float = 0.0
    cex: float = 0.0
    retuned: tuple = None  # Lg, Ls and Cex from the retune file
    reference_length: float = 10.0  # um of rppd at 1 um width
    resistor_length: float = 0.0  # um of rppd, the resistor-referenced mirror's
    triode_width: float = 0.0  # um a finger, the triode beta multiplier's resistor
    blend_gm_length: float = 0.0  # um of rppd, the blend's constant-gm core
    blend_threshold_length: float = 0.0  # um of rppd, the blend's threshold core
    mirror_width_m1: float = 1.0  # um a finger
    mirror_width_m3: float = 1.0
    branch_fingers_m1: int = 2  # fingers of the pmos branch that feeds each mirror's diode
    branch_fingers_m3: int = 2
    report: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


# netlist lines, in the form the netlister writes them

def number(value):
    return f"{value:.6g}"


def rf_lines(name, nodes, fingers, rows, width, length):
    d, g, s, b = nodes
    per = fingers // rows
    lines = [f"X{name}_M{k} {d} {g} {s} {b} sg13_lv_nmos w={number(width * per)}u l={length:g}u ng={per} rfmode=1"
             for k in range(rows)]
    lines += [f"X{name}_D{k} {s} {b} {s} {b} sg13_lv_nmos w={width:g}u l={length:g}u ng=1 rfmode=1"
              for k in range(2 * rows)]
    return lines


def mos_lines(name, model, nodes, width, length, fingers):
    d, g, s, b = nodes
    return [f"X{name}_M0 {d} {g} {s} {b} {model} w={number(width * fingers)}u l={length:g}u ng={fingers}",
            f"X{name}_D0 {s} {b} {s} {b} {model} w={width:g}u l={length:g}u ng=1",
            f"X{name}_D1 {s} {b} {s} {b} {model} w={width:g}u l={length:g}u ng=1"]


def mim_side(capacitance, units):
    """Side in um of a square unit, so that the units together make the capacitance."""
    each = capacitance / units
    a, b, c = MIM_AREA, 4 * MIM_EDGE, -each
    side = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    return round(side / MIM_STEP) * MIM_STEP


def mim_capacitance(side, units):
    return units * (MIM_AREA * side * side + 4 * MIM_EDGE * side)


def mim_line(name, plus, minus, capacitance, units=4):
    side = mim_side(capacitance, units)
    return [f"X{name}_U{k} {plus} {minus} cap_cmim w={side:g}u l={side:g}u" for k in range(units)]


def rppd_line(name, plus, minus, length, width=1.0):
    return [f"X{name}_R0 {plus} {minus} VSS rppd w={width:g}u l={length:g}u ps=0.18u b=0"]


def output_loss_lines(choices):
    """The shunt rppd at RFOUT, or nothing."""
    if not choices.output_loss:
        return []
    return rppd_line("RLOUT", "RFOUT", "VSS", rppd_length(choices.output_loss))


# the runs

class Runner:
    def __init__(self, folder, corner="tt"):
        self.folder = Path(folder)
        self.models = kit_models(Path(os.environ["PDK_ROOT"]) / KIT)
        self.count = 0
        self.corner = corner

    def header(self, corner=None):
        process, vdd, temperature, res, cap = CORNERS[corner or self.corner]
        return (model_header(self.models, process, temperature, vdd, res, cap)
                + f".include {SPIRAL_LIBRARY}\n")

    def folder_for(self, tag):
        self.count += 1
        path = self.folder / f"{self.count:02d}_{tag}"
        path.mkdir(parents=True, exist_ok=True)
        return path

    def printed(self, tag, deck):
        return run_printed(deck, self.folder_for(tag), self.models)

    def raw(self, tag, deck):
        return run_spicelib(deck, self.folder_for(tag), self.models)


def device_alone(runner, lines, names, current, vds, vgs_range=(0.25, 1.0)):
    """Gate voltage for the drain current, then gm, gds and vth summed over the instances, and the capacitances."""
    body = "\n".join(lines)
    sweep = f"""* device alone, gate sweep
{runner.header()}
Vd d 0 dc {vds}
Vg g 0 dc 0.5
Vs s 0 dc 0
Vb b 0 dc 0
{body}
.control
dc Vg {vgs_range[0]} {vgs_range[1]} 0.001
meas dc vgs_at find v(g) when i(vd)={-current}
echo "vgs = $&vgs_at"
.endc
.end
"""
    vgs = read_figure(runner.printed("sweep", sweep), "vgs")
    sums = "\n".join(f"let gm = gm + @n.{name.lower()}.nsg13_lv_nmos[gm]\n"
                     f"let gds = gds + @n.{name.lower()}.nsg13_lv_nmos[gds]" for name in names)
    first = names[0].lower()
    deck = f"""* device alone, operating point and admittances at 2.44 GHz
{runner.header()}
Vd d 0 dc {vds} ac 0
Vg g 0 dc {vgs} ac 1
Vs s 0 dc 0 ac 0
Vb b 0 dc 0
{body}
.control
op
let gm = 0
let gds = 0
{sums}
let vth = @n.{first}.nsg13_lv_nmos[vth]
let id = -i(vd)
echo "gm = $&gm"
echo "gds = $&gds"
echo "vth = $&vth"
echo "id = $&id"
ac lin 1 {FREQUENCY} {FREQUENCY}
let y11 = -i(vg)
let cgg = imag(y11) / (2*pi*{FREQUENCY})
let rin = real(1 / y11)
echo "cgg = $&cgg"
echo "rin = $&rin"
alter vg acmag = 0
alter vd acmag = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cdd = imag(-i(vd)) / (2*pi*{FREQUENCY})
let cgd = -imag(-i(vg)) / (2*pi*{FREQUENCY})
echo "cdd = $&cdd"
echo "cgd = $&cgd"
alter vd acmag = 0
alter vs acmag = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let css = imag(-i(vs)) / (2*pi*{FREQUENCY})
echo "css = $&css"
.endc
.end
"""
    out = runner.printed("device", deck)
    figure = {name: read_figure(out, name) for name in ("gm", "gds", "vth", "id", "cgg", "cgd", "rin", "cdd", "css")}
    if abs(figure["id"] / current - 1) > 0.01:
        raise SizingError(f"the device ran at {figure['id'] * 1e3:.3f} mA where {current * 1e3:.3f} mA was asked")
    return Device(current, vgs, figure["gm"], figure["gds"], figure["vth"], figure["cgg"], figure["cgd"],
                  figure["cdd"], figure["css"], figure["rin"])


# spirals

def effective(spiral, process, temperature=27.0):
    return pi_model.effective_inductance(spiral.size(process), process, temperature=temperature)


@functools.cache
def largest_outer():
    return math.sqrt(kits.load(KIT).NOFILL_LARGEST_AREA) / 1000 - FILL_MARGIN


def solve_diameter(family, target, process):
    """Inner diameter on the PCell's 10 nm step whose effective inductance at 2.44 GHz is the target."""
    w, s, turns = family
    least = process.geometry.Spiral(w * MICROMETRE, s * MICROMETRE, 20 * MICROMETRE, turns).least_inner_diameter
    low, high = math.ceil(least / MICROMETRE * 100) / 100, 400.0
    if effective(Spiral(w, s, low, turns), process) > target:
        return None
    top = Spiral(w, s, high, turns)
    if not 0 < effective(top, process) or effective(top, process) < target:
        high = low
        for step in numpy.arange(low, 400.0, 5.0):
            value = effective(Spiral(w, s, float(step), turns), process)
            if value <= 0:
                break
            if value >= target:
                high = float(step)
                break
        if high == low:
            return None
    for _ in range(40):
        middle = (low + high) / 2
        if effective(Spiral(w, s, middle, turns), process) < target:
            low = middle
        else:
            high = middle
    found = Spiral(w, s, round(high, 2), turns)
    return found if found.outer() <= largest_outer() else None


def pick_spiral(role, target, process, families=()):
    """The role's best spiral of the target inductance, with its self-resonance above 4.4 GHz."""
    best = None
    for family in families or FAMILIES[role]:
        spiral = solve_diameter(family, target, process)
        if spiral is None:
            continue
        size = spiral.size(process)
        try:
            resonance = pi_model.self_resonance(size, process, HOT_TEMPERATURE)
        except ValueError:
            continue
        if resonance < LEAST_RESONANCE:
            continue
        score = pi_model.quality(size, process, temperature=HOT_TEMPERATURE)
        if best is None or score > best[0]:
            best = (score, spiral)
    if best is None:
        raise SizingError(f"no {role} spiral of {target * 1e9:.2f} nH in its families")
    return best[1]


def resize(spiral, target, process, role):
    """The same family at a new diameter, or the role's best family where no diameter reaches the target."""
    found = solve_diameter((spiral.w, spiral.s, spiral.turns), target, process)
    return found if found is not None else pick_spiral(role, target, process)


def oxide(spiral, process):
    return pi_model.oxide_capacitance(spiral.size(process), process, False)


# the bias generator

BIAS_LAWS = ("constant_gm", "resistor", "triode", "blend")

# first guesses of each law's sized element at tt, from runs of this block
RESISTOR_GUESS = 48.0  # um of rppd
TRIODE_GUESS = 5.0  # um a finger
# The triode resistor is long, so that one 10 nm step of its width moves the current by under 0.5 %.
TRIODE_LENGTH = 8.0  # um
BLEND_GM_GUESS = 11.6  # um of rppd at the whole reference current, divided by the core's share
BLEND_THRESHOLD_GUESS = 26.0  # um of rppd at the whole reference current, divided by the core's share


@dataclass(frozen=True)
class BiasDevice:
    """One device of the bias generator: a MOS with drain, gate and source, or an rppd with its two ends."""

    name: str
    kind: str  # nmos, pmos or rppd
    width: float
    length: float
    fingers: int
    pins: tuple
    role: str


def check_bias_law(choices):
    if choices.bias_law not in BIAS_LAWS:
        raise SizingError(f"no bias law {choices.bias_law!r}, only {', '.join(BIAS_LAWS)}")
    if choices.bias_law == "blend" and not 0 < choices.blend_share < 1:
        raise SizingError(f"the blend's share of its constant-gm core is {choices.blend_share:g}, not between 0 and 1")


def bias_mos(name, kind, width, length, fingers, d, g, s, role):
    return BiasDevice(name, kind, width, length, fingers, (d, g, s), role)


def bias_rppd(name, length, plus, minus, role):
    return BiasDevice(name, "rppd", 1.0, length, 1, (plus, minus), role)


def startup_devices(names, node, sense, kick, label=""):
    pull, release, push = names
    return [bias_mos(pull, "pmos", 1.0, 10.0, 2, node, "VSS", "VDD", f"{label}start-up pull-up"),
            bias_mos(release, "nmos", 1.0, 1.0, 2, node, sense, "VSS", f"{label}start-up release"),
            bias_mos(push, "nmos", 1.0, 1.0, 2, kick, node, "VSS", f"{label}start-up kick into the pmos gates")]


def mirror_devices(sizes, feeds):
    """Each mirror's pmos branches, one per feed (names for M1 and M3, gate, gate length, role), and its diode."""
    c = sizes.choices
    devices = []
    for device, diode, node, fingers, width, target in (
            (0, "MB1", "VB1", sizes.branch_fingers_m1, sizes.mirror_width_m1, "M1's"),
            (1, "MB3", "VB3", sizes.branch_fingers_m3, sizes.mirror_width_m3, "M3's")):
        for names, gate, length, role in feeds:
            devices.append(bias_mos(names[device], "pmos", 4.0, length, fingers, node, gate, "VDD",
                                    role.format(target=target)))
        devices.append(bias_mos(diode, "nmos", width, c.length, 2, node, node, "VSS", f"{target} mirror diode"))
    return devices


def gm_core(c, resistor, length=1.0, label="constant-gm reference", mirror="reference pmos mirror"):
    """The beta multiplier around its resistor, with every gate of the given length."""
    return [bias_mos("MN1", "nmos", 2.0, length, 2, "VN", "VN", "VSS", f"{label}, diode"),
            bias_mos("MN2", "nmos", 2.0, length, 2 * c.reference_ratio, "VP", "VN", "RSN", f"{label}, K times MN1"),
            resistor,
            bias_mos("MP1", "pmos", 4.0, length, 2, "VN", "VP", "VDD", mirror),
            bias_mos("MP2", "pmos", 4.0, length, 2, "VP", "VP", "VDD", f"{mirror}, diode")]


def bias_devices(sizes):
    """The bias generator of the sizing's law: its reference, its start-up where it needs one, and the mirrors."""
    c = sizes.choices
    check_bias_law(c)
    branch = [(("MP3", "MP4"), "VP", 1.0, "mirror branch to {target} bias")]
    if c.bias_law == "constant_gm":
        core = gm_core(c, bias_rppd("RS", sizes.reference_length, "RSN", "VSS", "constant-gm reference resistor"))
        return core + mirror_devices(sizes, branch) + startup_devices(("MS1", "MS2", "MS3"), "SU", "VN", "VP")
    if c.bias_law == "resistor":
        return ([bias_mos("MP2", "pmos", 4.0, 1.0, 2, "VP", "VP", "VDD", "reference pmos diode"),
                 bias_rppd("RS", sizes.resistor_length, "VP", "VSS", "reference resistor, pmos diode to VSS")]
                + mirror_devices(sizes, branch))
    if c.bias_law == "triode":
        triode = bias_mos("MR", "nmos", sizes.triode_width, TRIODE_LENGTH, 2, "RSN", "VDD", "VSS",
                          "triode beta multiplier resistor, gate at VDD")
        core = gm_core(c, triode, label="triode beta multiplier")
        return core + mirror_devices(sizes, branch) + startup_devices(("MS1", "MS2", "MS3"), "SU", "VN", "VP")

    # The blend's two cores run at their shares of the current at the densities of the whole, so their gates are
    # longer in inverse proportion, and so are those of the mirror branches that each core feeds.
    gm_length, threshold_length = round(1 / c.blend_share, 2), round(1 / (1 - c.blend_share), 2)
    core = gm_core(c, bias_rppd("RS", sizes.blend_gm_length, "RSN", "VSS", "blend's constant-gm core resistor"),
                   gm_length, "blend's constant-gm core", "constant-gm core pmos mirror")
    threshold = [
        bias_mos("MN3", "nmos", c.threshold_width, threshold_length, 4, "VG", "RTN", "VSS",
                 "threshold core, gate across RT"),
        bias_mos("MN4", "nmos", c.threshold_width, threshold_length, 4, "VQ", "VG", "RTN",
                 "threshold core, follower onto RT"),
        bias_rppd("RT", sizes.blend_threshold_length, "RTN", "VSS", "threshold core resistor"),
        bias_mos("MP7", "pmos", 4.0, threshold_length, 2, "VG", "VQ", "VDD", "threshold core pmos mirror"),
        bias_mos("MP8", "pmos", 4.0, threshold_length, 2, "VQ", "VQ", "VDD", "threshold core pmos mirror, diode")]
    feeds = [(("MP3", "MP4"), "VP", gm_length, "constant-gm share of {target} mirror branch"),
             (("MP5", "MP6"), "VQ", threshold_length, "threshold share of {target} mirror branch")]
    return (core + threshold + mirror_devices(sizes, feeds)
            + startup_devices(("MS1", "MS2", "MS3"), "SU", "VN", "VP", "constant-gm core ")
            + startup_devices(("MS4", "MS5", "MS6"), "SV", "VG", "VQ", "threshold core "))


# each law's sized element: its name, the update's exponent on the current's error, and its first guess
ELEMENTS = {
    "constant_gm": ("reference_length", 1),
    "resistor": ("resistor_length", 1),
    "triode": ("triode_width", -0.5),
}


def reference_targets(choices):
    """Each reference current as (figure, device that carries it, current in A, sized element, exponent)."""
    check_bias_law(choices)
    whole = choices.reference_ma * 1e-3
    if choices.bias_law == "blend":
        return [("i0", "MN1", whole * choices.blend_share, "blend_gm_length", 0.5),
                ("i0b", "MN4", whole * (1 - choices.blend_share), "blend_threshold_length", 1)]
    element, exponent = ELEMENTS[choices.bias_law]
    return [("i0", "MP2" if choices.bias_law == "resistor" else "MN1", whole, element, exponent)]


def first_guesses(sizes):
    """Each law's element where no run has sized it yet."""
    c = sizes.choices
    guesses = {"resistor_length": RESISTOR_GUESS, "triode_width": TRIODE_GUESS,
               "blend_gm_length": round(BLEND_GM_GUESS / c.blend_share, 2),
               "blend_threshold_length": round(BLEND_THRESHOLD_GUESS / (1 - c.blend_share), 2)}
    for element, guess in guesses.items():
        if not getattr(sizes, element):
            setattr(sizes, element, guess)


def bias_lines(sizes):
    lines = []
    for device in bias_devices(sizes):
        if device.kind == "rppd":
            lines += rppd_line(device.name, *device.pins, device.length)
        else:
            d, g, s = device.pins
            bulk = "VSS" if device.kind == "nmos" else "VDD"
            lines += mos_lines(device.name, f"sg13_lv_{device.kind}", (d, g, s, bulk), device.width, device.length,
                               device.fingers)
    return lines


def block_lines(sizes):
    """The whole block as the sizing runs it, in the netlister's form."""
    c = sizes.choices
    w, length = c.finger_width, c.length
    lines = []
    lines += mim_line("CIN", "IN1", "RFIN", c.cin)
    lines += [sizes.lg.line("LG_L1", "IN1", "G1")]
    lines += mim_line("CEX", "G1", "S1", sizes.cex)
    lines += [sizes.ls.line("LS_L1", "S1", "VSS")]
    lines += rf_lines("M1", ("D1", "G1", "S1", "VSS"), c.m1_fingers, c.m1_rows, c.m1_finger_width, length)
    lines += [sizes.la.line("LA_L1", "D1", "X")]
    lines += rf_lines("M2", ("D2", "VDD", "X", "VSS"), c.m2_rows * sizes.m2_row_fingers, c.m2_rows, w, length)
    lines += [sizes.ld.line("LD_L1", "D2", "VDD")]
    lines += mim_line("CD", "D2", "VDD", sizes.cd)
    lines += rppd_line("RD", "D2", "VDD", rppd_length(c.rd))
    lines += mim_line("CC", "D2", "G3", sizes.cc, units=2)
    lines += rf_lines("M3", ("D3", "G3", "VSS", "VSS"), c.m3_fingers, 1, w, length)
    lines += [sizes.ld2.line("LD2_L1", "VDD", "D3")]
    lines += mim_line("CO", "D3", "RFOUT", sizes.co)
    lines += output_loss_lines(c)
    lines += rppd_line("RB1", "VB1", "IN1", rppd_length(c.rb))
    lines += rppd_line("RB3", "VB3", "G3", rppd_length(c.rb))
    lines += mim_line("CB1", "VB1", "VSS", c.bias_decoupling)
    lines += mim_line("CB3", "VB3", "VSS", c.bias_decoupling)
    lines += mim_line("CS", "VDD", "VSS", c.supply_decoupling)
    lines += bias_lines(sizes)
    return lines


RPPD_SHEET = 260.0  # ohm/sq at tt, a first guess that the runs correct


def rppd_length(resistance, width=1.0):
    return round(resistance / RPPD_SHEET * width, 2)


# steps

def buffer_drive(choices):
    """Output P1dB in dBm and the buffer's peak drain current in amperes that it needs."""
    out_dbm = choices.p1db_in_dbm + choices.s21_design_db - 1
    load_peak = math.sqrt(2 * 1e-3 * 10 ** (out_dbm / 10) / choices.match_resistance)
    return out_dbm, load_peak / choices.load_share


def size_buffer(sizes, runner):
    """M3's current from the peak drain current at P1dB, and the output L-match against its drain capacitance."""
    c = sizes.choices
    out_dbm, drain_peak = buffer_drive(c)
    sizes.m3_current = c.buffer_margin * drain_peak
    m3 = device_alone(runner, rf_lines("M3", ("d", "g", "s", "b"), c.m3_fingers, 1, c.finger_width, c.length),
                      ["XM3_M0"], sizes.m3_current, 1.2)

    # series Co and shunt Ld2, which also cancels the drain capacitance
    q = math.sqrt(c.match_resistance / Z0 - 1)
    sizes.co = 1 / (OMEGA * q * Z0)
    susceptance = q / c.match_resistance + OMEGA * m3.cdd
    sizes.figures["m3"] = m3
    sizes.report.append(f"M3 at {sizes.m3_current * 1e3:.2f} mA: output P1dB {out_dbm:.1f} dBm into "
                        f"{c.match_resistance:g} ohm needs a drain peak of {drain_peak * 1e3:.2f} mA, taken "
                        f"{c.buffer_margin:g} times; gm {m3.gm * 1e3:.1f} mS, Cgg {m3.cgg * 1e15:.1f} fF, "
                        f"Cdd {m3.cdd * 1e15:.1f} fF")
    return 1 / (OMEGA * susceptance)


def bias_estimate(choices):
    """Reference, start-up and mirror branches, four reference currents in all."""
    return 4 * choices.reference_ma * 1e-3


def size_midpoint(sizes, runner, process, m1):
    """M2's rows so that La, against M1's drain and M2's source capacitance and its own, lands in range."""
    c = sizes.choices
    low, high = c.la_range
    middle = (low + high) / 2
    found = None
    for fingers in c.m2_row_fingers:
        total = fingers * c.m2_rows
        m2 = device_alone(runner, rf_lines("M2", ("d", "g", "s", "b"), total, c.m2_rows, c.finger_width, c.length),
                          [f"XM2_M{k}" for k in range(c.m2_rows)], sizes.m1_current, 0.5)
        la = pick_spiral("la", middle, process)
        for _ in range(3):
            value = 1 / (OMEGA ** 2 * (m1.cdd + m2.css + oxide(la, process)))
            la = resize(la, min(max(value, low * 0.8), high * 1.2), process, "la")
        if low <= value <= high:
            found = (fingers, m2, la, value)
            break
    if found is None:
        raise SizingError(f"no M2 of {c.m2_rows} rows of {c.m2_row_fingers} fingers puts La in "
                          f"{low * 1e9:g} to {high * 1e9:g} nH")
    sizes.m2_row_fingers, m2, sizes.la, value = found
    sizes.figures["m2"] = m2
    sizes.report.append(f"M2 {c.m2_rows} rows of {sizes.m2_row_fingers} fingers: source capacitance "
                        f"{m2.css * 1e15:.0f} fF, with M1's drain {m1.cdd * 1e15:.0f} fF and La's own "
                        f"{oxide(sizes.la, process) * 1e15:.0f} fF, La = {value * 1e9:.2f} nH ({sizes.la.text()})")


def load_lines(sizes):
    """M2's tank, the divider, the buffer with ideal bias and the output match into 50 ohm."""
    c = sizes.choices
    m3 = sizes.figures["m3"]
    lines = [sizes.ld.line("LD_L1", "D2", "VDD")]
    lines += mim_line("CD", "D2", "VDD", sizes.cd)
    lines += rppd_line("RD", "D2", "VDD", rppd_length(c.rd))
    lines += mim_line("CC", "D2", "G3", sizes.cc, units=2)
    lines += rf_lines("M3", ("D3", "G3", "VSS", "VSS"), c.m3_fingers, 1, c.finger_width, c.length)
    lines += [sizes.ld2.line("LD2_L1", "VDD", "D3")]
    lines += mim_line("CO", "D3", "RFOUT", sizes.co)
    lines += output_loss_lines(c)
    lines += [f"VG3 G3B 0 {m3.vgs}", f"RB3 G3B G3 {c.rb}", f"ROUT RFOUT 0 {Z0}"]
    return lines


# control lines that print the impedance into VIN at 2.44 GHz, which read_impedance takes back
INPUT_IMPEDANCE = "\n".join([f"ac lin 1 {FREQUENCY} {FREQUENCY}", "let z = 1 / (-i(vin))", "let zr = real(z)",
                             "let zi = imag(z)", 'echo "zr = $&zr"', 'echo "zi = $&zi"'])


def read_impedance(out):
    return complex(read_figure(out, "zr"), read_figure(out, "zi"))


def first_stage_deck(sizes, runner, m1):
    """The input network, M1, La and M2 into the load once it is sized, else into the supply, fed at RFIN."""
    c = sizes.choices
    lines = []
    lines += mim_line("CIN", "IN1", "RFIN", c.cin)
    lines += [sizes.lg.line("LG_L1", "IN1", "G1")]
    lines += mim_line("CEX", "G1", "S1", sizes.cex)
    lines += [sizes.ls.line("LS_L1", "S1", "VSS")]
    lines += rf_lines("M1", ("D1", "G1", "S1", "VSS"), c.m1_fingers, c.m1_rows, c.m1_finger_width, c.length)
    lines += [sizes.la.line("LA_L1", "D1", "X")]
    drain = "D2" if sizes.cd else "VDD"
    lines += rf_lines("M2", (drain, "VDD", "X", "VSS"), c.m2_rows * sizes.m2_row_fingers, c.m2_rows,
                      c.finger_width, c.length)
    if sizes.cd:
        lines += load_lines(sizes)
    body = "\n".join(lines)
    return f"""* first stage with the midpoint network, input impedance at 2.44 GHz
{runner.header()}
VSS VSS 0 0
VDD VDD 0 1.2
VB VB 0 {m1.vgs}
RB VB IN1 {c.rb}
VIN RFIN 0 dc 0 ac 1
{body}
.control
op
let id = 0
{chr(10).join(f"let id = id + @n.xm1_m{k}.nsg13_lv_nmos[ids]" for k in range(c.m1_rows))}
echo "id = $&id"
{INPUT_IMPEDANCE}
.endc
.end
"""


def size_input(sizes, runner, process, m1):
    """Ls and Lg by hand from gm and Ctot."""
    c = sizes.choices
    ctot = m1.cgs + c.cex
    ls = Z0 * ctot / m1.gm
    lg = 1 / (OMEGA ** 2 * ctot) + 1 / (OMEGA ** 2 * c.cin) - ls
    sizes.report.append(f"input by hand: gm {m1.gm * 1e3:.1f} mS, Cgs {m1.cgs * 1e15:.1f} fF with Cex "
                        f"{c.cex * 1e15:.0f} fF gives Ctot {ctot * 1e15:.0f} fF, Ls {ls * 1e9:.2f} nH, "
                        f"Lg {lg * 1e9:.2f} nH (Cin {c.cin * 1e12:g} pF in series)")
    sizes.figures["hand"] = {"ctot": ctot, "ls": ls, "lg": lg}
    sizes.ls = pick_spiral("ls", ls, process)
    sizes.lg = pick_spiral("lg", lg, process)


def refine_input(sizes, runner, process, m1):
    """Ls and Lg from the input impedance of the first stage, with the load attached once it is sized."""
    if sizes.retuned:
        sizes.lg, sizes.ls, sizes.cex = sizes.retuned
        out = runner.printed("input", first_stage_deck(sizes, runner, m1))
        z = read_impedance(out)
        sizes.figures["zin"] = z
        sizes.report.append(f"input from the extracted first stage's retune ({sizes.choices.retune}): Cex "
                            f"{sizes.cex * 1e15:.1f} fF, Ls {effective(sizes.ls, process) * 1e9:.2f} nH "
                            f"({sizes.ls.text()}), Lg {effective(sizes.lg, process) * 1e9:.2f} nH ({sizes.lg.text()}), "
                            f"which the schematic's first stage reads as Zin {z.real:.1f}{z.imag:+.1f}j ohm")
        return
    for step in range(REFINE_STEPS):
        out = runner.printed("input", first_stage_deck(sizes, runner, m1))
        current = read_figure(out, "id")
        if abs(current / sizes.m1_current - 1) > 0.05:
            raise SizingError(f"M1 ran at {current * 1e3:.3f} mA in the first stage, where "
                              f"{sizes.m1_current * 1e3:.3f} mA was asked")
        z = read_impedance(out)
        if abs(z - Z0) < MATCH_TOLERANCE:
            break
        ls = effective(sizes.ls, process) * (max(0.5, min(2.0, Z0 / z.real)) if z.real > 0 else 2.0)
        lg = effective(sizes.lg, process) - z.imag / OMEGA
        sizes.ls = resize(sizes.ls, ls, process, "ls")
        families = sizes.choices.lg_families
        sizes.lg = pick_spiral("lg", lg, process, families) if families else resize(sizes.lg, lg, process, "lg")
    else:
        raise SizingError(f"the input impedance is {z.real:.1f}{z.imag:+.1f}j ohm after {REFINE_STEPS} steps")
    sizes.figures["zin"] = z
    load = "with its load" if sizes.cd else "into the supply"
    sizes.report.append(f"input refined on the first stage {load} in {step + 1} runs: Zin {z.real:.1f}{z.imag:+.1f}j ohm, "
                        f"Ls {effective(sizes.ls, process) * 1e9:.2f} nH ({sizes.ls.text()}), Lg "
                        f"{effective(sizes.lg, process) * 1e9:.2f} nH ({sizes.lg.text()})")


def tank_deck(sizes, runner, m1):
    c = sizes.choices
    lines = rf_lines("M1", ("D1", "G1", "VSS", "VSS"), c.m1_fingers, c.m1_rows, c.m1_finger_width, c.length)
    lines += [sizes.la.line("LA_L1", "D1", "X")]
    lines += rf_lines("M2", ("D2", "VDD", "X", "VSS"), c.m2_rows * sizes.m2_row_fingers, c.m2_rows,
                      c.finger_width, c.length)
    body = "\n".join(lines + load_lines(sizes))
    return f"""* cascode into the tank, drain voltage over frequency
{runner.header()}
VSS VSS 0 0
VDD VDD 0 1.2
VG1 G1 0 dc {m1.vgs} ac 1
{body}
.ac lin 281 1.8g 3.2g
.end
"""


def size_tank(sizes, runner, process, m1):
    """Ld and Cd against M2's drain and the divider's capacitance, by hand."""
    c = sizes.choices
    m2, m3 = sizes.figures["m2"], sizes.figures["m3"]
    divider = sizes.cc * m3.cgg / (sizes.cc + m3.cgg)
    sizes.ld = pick_spiral("ld", min(c.ld, 1 / (OMEGA ** 2 * (m2.cdd + divider + c.least_cd))), process)
    sizes.figures["ld_effective"] = effective(sizes.ld, process)
    total = 1 / (OMEGA ** 2 * sizes.figures["ld_effective"])
    sizes.cd = total - m2.cdd - divider
    sizes.report.append(f"tank by hand: Ld {effective(sizes.ld, process) * 1e9:.2f} nH ({sizes.ld.text()}) needs "
                        f"{total * 1e15:.0f} fF, less M2's drain {m2.cdd * 1e15:.0f} fF and the divider "
                        f"{divider * 1e15:.0f} fF, so Cd {sizes.cd * 1e15:.0f} fF")


def centre_tank(sizes, runner, m1):
    """Cd moved until the drain of M2 peaks at 2.44 GHz."""
    total = 1 / (OMEGA ** 2 * sizes.figures["ld_effective"])
    m3 = sizes.figures["m3"]
    for step in range(TANK_STEPS):
        raw = runner.raw("tank", tank_deck(sizes, runner, m1))
        frequency = numpy.real(raw.get_trace("frequency").get_wave(0))
        swing = numpy.abs(raw.get_trace("v(d2)").get_wave(0))
        peak = frequency[int(numpy.argmax(swing))]
        if abs(peak / FREQUENCY - 1) < 0.005:
            break
        sizes.cd += total * ((peak / FREQUENCY) ** 2 - 1)
        if sizes.cd <= 0:
            raise SizingError("the tank peaks below 2.44 GHz with no Cd at all")
    sizes.figures["tank_peak"] = peak
    sizes.report.append(f"tank centred in {step + 1} runs: peak at {peak / 1e9:.3f} GHz with Cd "
                        f"{sizes.cd * 1e15:.0f} fF with Cc {sizes.cc * 1e15:.0f} fF")


def block_deck(sizes, runner, corner, probes=()):
    """The block's operating point; probes are (figure, device, kind) whose drain currents it prints too."""
    process, vdd, *_ = CORNERS[corner]
    c = sizes.choices
    body = "\n".join(block_lines(sizes))
    m1 = "\n".join(f"let i1 = i1 + @n.xm1_m{k}.nsg13_lv_nmos[ids]\nlet g1 = g1 + @n.xm1_m{k}.nsg13_lv_nmos[gm]"
                   for k in range(c.m1_rows))
    kinds = {device.name: device.kind for device in bias_devices(sizes)}
    probes = [(figure, device, kinds[device]) for figure, device, *_ in reference_targets(c)] + list(probes)
    references = "\n".join(f"let {figure} = @n.x{device.lower()}_m0.nsg13_lv_{kind}[ids]\n"
                            f'echo "{figure} = $&{figure}"' for figure, device, kind in probes)
    return f"""* whole block, operating point
{runner.header(corner)}
VSS VSS 0 0
VSUP VDD 0 {vdd}
RIN RFIN 0 50
ROUT RFOUT 0 50
{body}
.control
op
let i1 = 0
let g1 = 0
{m1}
let i3 = @n.xm3_m0.nsg13_lv_nmos[ids]
let g3 = @n.xm3_m0.nsg13_lv_nmos[gm]
let idd = -i(vsup)
let vd1 = v(d1)
echo "i1 = $&i1"
echo "g1 = $&g1"
echo "i3 = $&i3"
echo "g3 = $&g3"
echo "idd = $&idd"
echo "vd1 = $&vd1"
{references}
.endc
.end
"""


def block_op(sizes, runner, corner="tt", probes=()):
    """Currents and gm of M1 and M3, the reference currents, IDD and M1's drain voltage at one corner."""
    out = runner.printed(f"block_{corner}", block_deck(sizes, runner, corner, probes))
    names = ["i1", "g1", "i3", "g3", "idd", "vd1"] + [figure for figure, *_ in reference_targets(sizes.choices)]
    return {name: read_figure(out, name) for name in names + [figure for figure, *_ in probes]}


BUDGET = ("M1 and M2", "M3", "reference", "start-up", "mirrors")


def supply_branches(sizes):
    """Each pmos of the bias generator whose source is VDD, with the part of the budget that it belongs to."""
    branches = []
    for device in bias_devices(sizes):
        if device.kind != "pmos" or device.pins[2] != "VDD":
            continue
        if "start-up" in device.role:
            branches.append((device.name, "start-up"))
        elif "mirror branch" in device.role:
            branches.append((device.name, "mirrors"))
        else:
            branches.append((device.name, "reference"))
    return branches


def idd_budget(sizes, runner, corner):
    """IDD by branch in amperes at one corner, with what the branches leave of the supply current."""
    branches = supply_branches(sizes)
    op = block_op(sizes, runner, corner, [(f"p{name.lower()}", name, "pmos") for name, _ in branches])
    budget = dict.fromkeys(BUDGET, 0.0)
    budget["M1 and M2"], budget["M3"] = op["i1"], op["i3"]
    for name, part in branches:
        budget[part] += abs(op[f"p{name.lower()}"])
    budget["rest"] = op["idd"] - sum(budget.values())
    budget["IDD"] = op["idd"]
    return budget


def size_bias(sizes, runner):
    """Each reference's element for its current, then each mirror's diode width for its device's current."""
    c = sizes.choices
    references = reference_targets(c)
    first_guesses(sizes)
    reference = c.reference_ma * 1e-3
    widths = []
    for width, current in ((c.m1_fingers * c.m1_finger_width, sizes.m1_current),
                           (c.m3_fingers * c.finger_width, sizes.m3_current)):
        # each diode has two fingers; its branch gets enough pmos fingers that they are at least LEAST_DIODE wide
        branch = 2 * math.ceil(2 * LEAST_DIODE * current / (width * reference) / 2)
        widths.append((branch, round(width * reference * branch / 2 / current / 2, 2)))
    (sizes.branch_fingers_m1, sizes.mirror_width_m1), (sizes.branch_fingers_m3, sizes.mirror_width_m3) = widths
    for step in range(MIRROR_STEPS):
        op = block_op(sizes, runner)
        errors = [op[figure] / current for figure, _, current, *_ in references]
        errors += [op["i1"] / sizes.m1_current, op["i3"] / sizes.m3_current]
        if max(abs(e - 1) for e in errors) < 0.005:
            break
        for (_, _, _, element, exponent), error in zip(references, errors):
            value = getattr(sizes, element)
            setattr(sizes, element, round(value * error if exponent == 1 else value * error ** exponent, 2))
        sizes.mirror_width_m1 = round(sizes.mirror_width_m1 * errors[-2], 2)
        sizes.mirror_width_m3 = round(sizes.mirror_width_m3 * errors[-1], 2)
    else:
        raise SizingError(f"the {c.bias_law} bias missed its currents by up to "
                          f"{100 * max(abs(e - 1) for e in errors):.2f} % after {MIRROR_STEPS} runs")
    sizes.figures["op"] = op
    if c.bias_law == "constant_gm":
        reference_text = f"reference {op['i0'] * 1e6:.1f} uA on {sizes.reference_length:g} um of rppd"
    else:
        reference_text = ", ".join(f"{device} {op[figure] * 1e6:.1f} uA with {element.replace('_', ' ')} "
                                   f"{getattr(sizes, element):g} um"
                                   for figure, device, _, element, _ in references)
        reference_text = f"{c.bias_law} reference, {reference_text}"
    sizes.report.append(f"bias in {step + 1} runs of the whole block at tt: {reference_text}, M1 "
                        f"{op['i1'] * 1e3:.3f} mA from a diode of 2 fingers "
                        f"of {sizes.mirror_width_m1:g} um fed by {sizes.branch_fingers_m1} pmos fingers with M1's "
                        f"drain at {op['vd1']:.3f} V, M3 {op['i3'] * 1e3:.3f} mA from 2 fingers of "
                        f"{sizes.mirror_width_m3:g} um fed by {sizes.branch_fingers_m3}, IDD "
                        f"{op['idd'] * 1e3:.2f} mA")


def gain_deck(sizes, runner):
    body = "\n".join(block_lines(sizes))
    return f"""* whole block from 50 ohm into 50 ohm, fed as the sp bench feeds it
{runner.header()}
VSS VSS 0 0
VSUP SUPPLY 0 1.2
LSUP SUPPLY FEED {SUPPLY_INDUCTANCE}
RSUP FEED VDD {SUPPLY_RESISTANCE}
VIN SRC 0 dc 0 ac 1
RIN SRC RFIN {Z0}
ROUT RFOUT 0 {Z0}
{body}
.ac lin 181 2.0g 2.9g
.end
"""


def size_gain(sizes, runner):
    """Cd for the peak of S21 at 2.44 GHz and Cc, against M3's gate capacitance, for the design's S21 at tt."""
    c = sizes.choices
    cg = sizes.figures["m3"].cgg
    total = 1 / (OMEGA ** 2 * sizes.figures["ld_effective"])
    for step in range(GAIN_STEPS):
        raw = runner.raw("gain", gain_deck(sizes, runner))
        frequency = numpy.real(raw.get_trace("frequency").get_wave(0))
        s21 = 20 * numpy.log10(numpy.abs(2 * raw.get_trace("v(rfout)").get_wave(0)))
        peak = frequency[int(numpy.argmax(s21))]
        centre = float(numpy.interp(FREQUENCY, frequency, s21))
        if abs(centre - c.s21_design_db) < 0.1 and abs(peak / FREQUENCY - 1) < 0.01:
            break
        sizes.cd += total * ((peak / FREQUENCY) ** 2 - 1)
        share = sizes.cc / (sizes.cc + cg) * 10 ** ((c.s21_design_db - centre) / 20)
        sizes.cc = min(share, 0.9) * cg / (1 - min(share, 0.9))
        if sizes.cd <= 0:
            raise SizingError("S21 peaks below 2.44 GHz with no Cd at all")
    sizes.figures["s21"] = centre
    sizes.report.append(f"gain in {step + 1} runs of the whole block: S21 {centre:.2f} dB at 2.44 GHz, peak at "
                        f"{peak / 1e9:.3f} GHz, with Cd {sizes.cd * 1e15:.0f} fF and Cc {sizes.cc * 1e15:.1f} fF, "
                        f"which passes {sizes.cc / (sizes.cc + cg):.2f} of the tank's swing against M3's "
                        f"{cg * 1e15:.0f} fF")


def size(folder, choices=Choices()):
    if choices.output_loss < 0:
        raise SizingError(f"the output loss of {choices.output_loss:g} ohm is negative")
    check_bias_law(choices)
    process = Process.of(kits.load(KIT))
    runner = Runner(folder)
    sizes = Sizes(choices, cex=choices.cex)
    if choices.retune:
        from rfcells.sizing import retune
        sizes.retuned = retune.read(ROOT / choices.retune)

    ld2 = size_buffer(sizes, runner)
    sizes.m1_current = choices.idd_budget_ma * 1e-3 - sizes.m3_current - bias_estimate(choices)
    m1 = device_alone(runner, rf_lines("M1", ("d", "g", "s", "b"), choices.m1_fingers, choices.m1_rows,
                                       choices.m1_finger_width, choices.length),
                      [f"XM1_M{k}" for k in range(choices.m1_rows)], sizes.m1_current, 0.6)
    sizes.figures["m1"] = m1
    sizes.report.append(f"M1 at {sizes.m1_current * 1e3:.2f} mA, the rest of {choices.idd_budget_ma:g} mA: "
                        f"{choices.m1_rows} rows of {choices.m1_fingers // choices.m1_rows} fingers, gm "
                        f"{m1.gm * 1e3:.1f} mS, gds {m1.gds * 1e3:.2f} mS, Cgs {m1.cgs * 1e15:.1f} fF, Cgd "
                        f"{m1.cgd * 1e15:.1f} fF, Re(1/Y11) {m1.rin:.1f} ohm")

    sizes.cc = choices.cc
    size_midpoint(sizes, runner, process, m1)
    size_input(sizes, runner, process, m1)
    refine_input(sizes, runner, process, m1)
    sizes.ld2 = pick_spiral("ld2", ld2, process)
    sizes.report.append(f"output match to {choices.match_resistance:g} ohm: Co {sizes.co * 1e15:.0f} fF, Ld2 "
                        f"{effective(sizes.ld2, process) * 1e9:.2f} nH ({sizes.ld2.text()})")
    size_tank(sizes, runner, process, m1)
    centre_tank(sizes, runner, m1)
    refine_input(sizes, runner, process, m1)
    size_bias(sizes, runner)
    size_gain(sizes, runner)
    refine_input(sizes, runner, process, m1)
    size_gain(sizes, runner)
    size_bias(sizes, runner)
    for corner in ("ss_hot", "ff_cold", "ff_hot"):
        op = block_op(sizes, runner, corner)
        references = " and ".join(f"{op[figure] * 1e6:.1f}" for figure, *_ in reference_targets(choices))
        sizes.report.append(f"{corner}: M1 {op['i1'] * 1e3:.3f} mA, M3 {op['i3'] * 1e3:.3f} mA, reference "
                            f"{references} uA, IDD {op['idd'] * 1e3:.2f} mA")
    return sizes


# the description

SLOT_PITCH = (1250, 1430)  # placement grid steps, about 600 um each way
SLOT_COLUMNS = 8
CLEARANCE = 2.0  # um, spiral marker to ring


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}" if "." in f"{value:.6g}" or "e" in f"{value:.6g}" else f"{value:.1f}"
    return str(value)


def instances(sizes):
    """Each instance of the block: name, primitive, parameters and pins, in the order of the netlist."""
    c = sizes.choices

    def rf(name, fingers, rows, pins, width=c.finger_width):
        return name, "rf_mosfet", {"w": width, "l": c.length, "fingers": fingers, "rows": rows}, pins

    def spiral(name, spiral_size, p, m):
        return name, "spiral", {"w": float(spiral_size.w), "s": float(spiral_size.s), "d": float(spiral_size.d),
                                "nr_r": spiral_size.turns, "clearance": CLEARANCE}, {"p": p, "m": m, "sub": "VSS"}

    def mim(name, capacitance, plus, minus, half=False):
        side = mim_side(capacitance, 2 if half else 4)
        pins = {"A": plus, "B": minus if half else plus, "C": minus}
        return name, "mim_array", {"w": side, "l": side, "columns": 2, "rows": 2}, pins

    def rppd(name, length, plus, minus):
        return name, "resistor", {"kind": "rppd", "w": 1.0, "l": length, "bends": 0, "units": 1}, \
            {"PLUS": plus, "MINUS": minus, "B": "VSS"}

    loss = [rppd("RLOUT", rppd_length(c.output_loss), "RFOUT", "VSS")] if c.output_loss else []
    return [
        mim("CIN", c.cin, "IN1", "RFIN"),
        spiral("LG", sizes.lg, "IN1", "G1"),
        mim("CEX", sizes.cex, "G1", "S1"),
        spiral("LS", sizes.ls, "S1", "VSS"),
        rf("M1", c.m1_fingers, c.m1_rows, {"D": "D1", "G": "G1", "S": "S1", "B": "VSS"}, c.m1_finger_width),
        spiral("LA", sizes.la, "D1", "X"),
        rf("M2", c.m2_rows * sizes.m2_row_fingers, c.m2_rows, {"D": "D2", "G": "VDD", "S": "X", "B": "VSS"}),
        spiral("LD", sizes.ld, "D2", "VDD"),
        mim("CD", sizes.cd, "D2", "VDD"),
        rppd("RD", rppd_length(c.rd), "D2", "VDD"),
        mim("CC", sizes.cc, "D2", "G3", half=True),
        rf("M3", c.m3_fingers, 1, {"D": "D3", "G": "G3", "S": "VSS", "B": "VSS"}),
        spiral("LD2", sizes.ld2, "VDD", "D3"),
        mim("CO", sizes.co, "D3", "RFOUT"),
        *loss,
        rppd("RB1", rppd_length(c.rb), "VB1", "IN1"),
        rppd("RB3", rppd_length(c.rb), "VB3", "G3"),
        mim("CB1", c.bias_decoupling, "VB1", "VSS"),
        mim("CB3", c.bias_decoupling, "VB3", "VSS"),
        mim("CS", c.supply_decoupling, "VDD", "VSS"),
    ] + [bias_instance(device) for device in bias_devices(sizes)]


def bias_instance(device):
    if device.kind == "rppd":
        plus, minus = device.pins
        return device.name, "resistor", {"kind": "rppd", "w": device.width, "l": device.length, "bends": 0,
                                         "units": 1}, {"PLUS": plus, "MINUS": minus, "B": "VSS"}
    d, g, s = device.pins
    bulk = "VSS" if device.kind == "nmos" else "VDD"
    return device.name, "mosfet", {"type": device.kind, "w": device.width, "l": device.length,
                                   "fingers": device.fingers}, {"D": d, "G": g, "S": s, "B": bulk}


ROLES = {
    "CIN": "input DC block", "LG": "gate inductor", "CEX": "gate to source capacitor", "LS": "source degeneration",
    "M1": "input device", "LA": "inter-stage inductor, drain of M1 to source of M2", "M2": "cascode device",
    "LD": "load tank inductor", "CD": "load tank capacitor, returned to VDD", "RD": "load tank resistor",
    "CC": "divider capacitor to the buffer's gate", "M3": "common-source buffer",
    "LD2": "output match, shunt inductor to VDD", "CO": "output match, series capacitor and DC block",
    "RLOUT": "loss at the output port below the band, RFOUT to VSS",
    "RB1": "bias resistor into the gate side of Lg", "RB3": "bias resistor into the buffer's gate",
    "CB1": "decoupling of M1's bias line", "CB3": "decoupling of M3's bias line",
    "CS": "supply decoupling array, VDD to VSS",
}


def description(sizes):
    lines = [f"# Generated by {COMMAND}, do not edit.",
             "# The 2.4 GHz cascode LNA at 1.2 V, sized at tt; rfcells/sizing/lna.py holds the choices behind it.",
             "[cell]", 'name = "lna"', f'kit = "{KIT}"', 'ports = ["RFIN", "RFOUT", "VDD", "VSS"]',
             "layout = false"]
    roles = dict(ROLES, **{device.name: device.role for device in bias_devices(sizes)})
    for index, (name, primitive, parameters, pins) in enumerate(instances(sizes)):
        slot = [(index % SLOT_COLUMNS) * SLOT_PITCH[0], (index // SLOT_COLUMNS) * SLOT_PITCH[1]]
        words = ", ".join(f"{key} = {toml_value(value)}" for key, value in parameters.items())
        joined = ", ".join(f"{key} = {toml_value(value)}" for key, value in pins.items())
        lines += ["", f"# {roles[name]}", "[[instance]]", f'name = "{name}"', f'primitive = "{primitive}"',
                  f"slot = [{slot[0]}, {slot[1]}]", f"parameters = {{ {words} }}", f"pins = {{ {joined} }}"]
    return "\n".join(lines) + "\n"


def targets(sizes):
    return "\n".join([
        f"# Generated by {COMMAND}, do not edit.",
        "# The drain currents that the sizing asked for at tt, each read through the spiral that carries it.",
        "[[branch]]", 'name = "M1"', f"current_ma = {sizes.m1_current * 1e3:.4f}", 'spiral = ["S1", "VSS"]', "",
        "[[branch]]", 'name = "M3"', f"current_ma = {sizes.m3_current * 1e3:.4f}", 'spiral = ["VDD", "D3"]', ""])


def comparison(sizes):
    process = Process.of(kits.load(KIT))
    ours = {"La": f"{effective(sizes.la, process) * 1e9:.2f} nH",
            "C2": f"{sizes.cd * 1e12:.2f} pF (Cd)",
            "RB": f"{sizes.choices.rb / 1e3:g} kohm"}
    rows = ["source paper (0.35 um, for comparison only) against ours:"]
    rows += [f"  {name}: paper {value}, ours {ours[name]}" for name, value in PAPER]
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the LNA at tt and write its description.")
    parser.add_argument("--write", metavar="TOML", help="description to write, designs/lna.toml")
    parser.add_argument("--targets", metavar="TOML", default=str(TARGETS),
                        help="currents for the op bench, benches/lna_targets.toml")
    parser.add_argument("--folder", help="run folder, a new temporary one by default")
    parser.add_argument("--bias-law", default=Choices.bias_law, choices=BIAS_LAWS, help="the bias generator's law")
    args = parser.parse_args(argv)

    folder = args.folder or tempfile.mkdtemp(prefix="lna_sizing_")
    try:
        sizes = size(Path(folder).resolve(), replace(Choices(), bias_law=args.bias_law))
    except (SizingError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(sizes.report))
    print(comparison(sizes))
    if args.write:
        Path(args.write).write_text(description(sizes))
        Path(args.targets).write_text(targets(sizes))
        print(f"wrote {args.write} and {args.targets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
