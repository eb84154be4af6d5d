"""Lg, Ls and Cex retuned once on the first stage's extracted netlist.

python -m rfcells.sizing.retune --extracted build/extracted/lna_first_stage.spice writes rfcells/sizing/lna_retune.toml,
which the sizing then takes in place of its own Lg, Ls and Cex.
"""

import argparse
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from rfcells import kit as kits
from rfcells.pex import ExtractionError, farad, model_lines
from rfcells.spiral.process import Process
from rfcells.sizing import lna

COMMAND = "python -m rfcells.sizing.retune --extracted build/extracted/lna_first_stage.spice"
RETUNE = lna.ROOT / "rfcells" / "sizing" / "lna_retune.toml"
CELL = "lna_first_stage"
PORTS = "RFIN OUT VB VDD VSS"
ROLES = {"lg": "LG_L1", "ls": "LS_L1"}
SPIRAL = re.compile(r"\bw=([\d.]+)u\s+s=([\d.]+)u\s+d=([\d.]+)u\s+nr_r=(\d+)")
CUT_SIDE = re.compile(r"\bl=([\d.]+)u\s+w=([\d.]+)u")


class RetuneError(RuntimeError):
    pass


def net(node):
    """The net of one of Magic's sub-nodes, G1.t5 for instance."""
    return node.split(".")[0]


def spiral_of(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"X{name} ")]
    if len(lines) != 1:
        raise RetuneError(f"the extracted netlist holds {len(lines)} lines of spiral {name}, not one")
    found = SPIRAL.search(lines[0])
    if not found:
        raise RetuneError(f"spiral {name} has no w, s, d and nr_r: {lines[0]}")
    w, s, d, turns = found.groups()
    return lna.Spiral(float(w), float(s), float(d), int(turns))


def cex_lines(text):
    """The MIM units between G1 and S1, which are Cex's."""
    found = [line for line in text.splitlines()
             if "cap_cmim" in line.split() and {net(word) for word in line.split()[1:3]} == {"G1", "S1"}]
    if not found:
        raise RetuneError("the extracted netlist holds no MIM unit between G1 and S1")
    return found


def cex_of(text):
    units = cex_lines(text)
    sides = {CUT_SIDE.search(line).groups() for line in units}
    if len(sides) != 1:
        raise RetuneError(f"Cex's units are not all one size: {sorted(sides)}")
    length, width = map(float, sides.pop())
    if length != width:
        raise RetuneError(f"Cex's units are not square: l {length} um, w {width} um")
    return lna.mim_capacitance(width, len(units)), len(units)


def wiring_capacitance(text, first, second):
    """Magic's capacitors between two nets, in F."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc" or len(words) < 4:
            continue
        if {net(words[1]), net(words[2])} == {first, second} and net(words[1]) != net(words[2]):
            try:
                total += farad(words[3], line)
            except ExtractionError as error:
                raise RetuneError(str(error)) from None
    return total


def ground_of(text, name):
    """The net that a spiral's substrate branch returns to."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == f"R{name}_sub" and len(words) >= 3:
            return words[2]
    raise RetuneError(f"spiral {name} has no substrate branch R{name}_sub")


def substituted(text, spirals, cex_side, process):
    """The extracted netlist with new Lg and Ls, their oxide and substrate, and Cex's units at a new side."""
    units = set(cex_lines(text))
    grounds = {role: ground_of(text, name) for role, name in ROLES.items()}
    model = kits.load(lna.KIT).SPIRAL.MODEL
    lines = []
    for line in text.splitlines():
        words = line.split()
        name = words[0][1:] if words else ""
        role = next((key for key, spiral in ROLES.items() if name.startswith(spiral)), None)
        if role and words[0][0] in "XCR":
            if words[0][0] == "X":
                size = spirals[role]
                sizes = f"w={size.w:g}u s={size.s:g}u d={size.d:g}u nr_r={size.turns}"
                lines += model_lines(ROLES[role], (words[1], words[2], grounds[role]), size.size(process), sizes,
                                     False, process, model)
            continue
        if line in units:
            line = CUT_SIDE.sub(f"l={cex_side:g}u w={cex_side:g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def diode(description=lna.ROOT / "designs" / "lna.toml"):
    """M1's mirror diode as the LNA's description draws it: total width, length and fingers."""
    instances = {item["name"]: item for item in tomllib.loads(Path(description).read_text()).get("instance", [])}
    if "MB1" not in instances:
        raise RetuneError(f"{description} has no MB1")
    parameters = instances["MB1"]["parameters"]
    return parameters["w"] * parameters["fingers"], parameters["l"], parameters["fingers"]


def kept_turns(spiral, target, process, role):
    """The same family at a new diameter, else the role's best family of the same turns, so that the layout keeps
    its size. A 4-turn Lg of 12 um that the whole family list picked broke GFil.i in the first stage, because the
    sizing's FILL_MARGIN of 21 um is short of the PCell's nofill block, which stands 60 um past the outer turn."""
    found = lna.solve_diameter((spiral.w, spiral.s, spiral.turns), target, process)
    if found is not None:
        return found
    families = [family for family in lna.FAMILIES[role] if family[2] == spiral.turns]
    return lna.pick_spiral(role, target, process, families)


def input_deck(runner, netlist, choices):
    """The extracted first stage biased as its bench biases it, input impedance at 2.44 GHz."""
    width, length, fingers = diode()
    return f"""* extracted first stage, input impedance at 2.44 GHz
{runner.header()}
{netlist}
XSTAGE RFIN OUT VB VDD VSS {CELL}
VSS VSS 0 0
VSUPPLY SUPPLY 0 1.2
LSUPPLY SUPPLY FEED {lna.SUPPLY_INDUCTANCE:g}
RSUPPLY FEED VDD {lna.SUPPLY_RESISTANCE:g}
IBIAS 0 VB {choices.reference_ma * 1e-3:g}
XMB1_M0 VB VB VSS VSS sg13_lv_nmos w={width:g}u l={length:g}u ng={fingers}
VIN RFIN 0 dc 0 ac 1
.control
op
{lna.INPUT_IMPEDANCE}
.endc
.end
"""


def impedance(runner, netlist, choices):
    return lna.read_impedance(runner.printed("retune", input_deck(runner, netlist, choices)))


def retune(text, runner, choices=lna.Choices()):
    """Cex less the wiring beside it, no less than the least the choices allow, then Lg and Ls for 50 ohm."""
    process = Process.of(kits.load(lna.KIT))
    if f".subckt {CELL} {PORTS}".lower() not in text.lower():
        raise RetuneError(f"the extracted netlist holds no subcircuit {CELL} with ports {PORTS}")
    spirals = {role: spiral_of(text, name) for role, name in ROLES.items()}
    cex, units = cex_of(text)
    wiring = wiring_capacitance(text, "G1", "S1")
    before = {"lg": spirals["lg"], "ls": spirals["ls"], "cex": cex}

    drawn = max(cex - wiring, choices.least_cex)
    if drawn <= 0:
        raise RetuneError(f"the wiring from G1 to S1 is {wiring * 1e15:.1f} fF, as much as Cex's {cex * 1e15:.1f} fF")
    side = lna.mim_side(drawn, units)
    first = impedance(runner, text, choices)

    # Lg moves the extracted input's real part as much as Ls does, so each step solves both from a Jacobian.
    def run(trial):
        return impedance(runner, substituted(text, trial, side, process), choices)

    z = run(spirals)
    runs = 2
    for step in range(lna.REFINE_STEPS):
        if abs(z - lna.Z0) < lna.MATCH_TOLERANCE:
            break
        values = {role: lna.effective(spirals[role], process) for role in ROLES}
        columns = {}
        for role, share in (("lg", 1.02), ("ls", 1.05)):
            trial = dict(spirals, **{role: kept_turns(spirals[role], values[role] * share, process, role)})
            moved = lna.effective(trial[role], process) - values[role]
            columns[role] = (run(trial) - z) / moved
        runs += 2
        miss = lna.Z0 - z
        determinant = (columns["lg"].real * columns["ls"].imag - columns["ls"].real * columns["lg"].imag)
        if determinant == 0:
            raise RetuneError("Lg and Ls move the extracted input alike, so the retune has no step")
        steps = {"lg": (miss.real * columns["ls"].imag - columns["ls"].real * miss.imag) / determinant,
                 "ls": (columns["lg"].real * miss.imag - miss.real * columns["lg"].imag) / determinant}
        for role in ROLES:
            target = values[role] + max(-0.2 * values[role], min(0.2 * values[role], steps[role]))
            spirals[role] = kept_turns(spirals[role], target, process, role)
        z = run(spirals)
        runs += 1
    else:
        raise RetuneError(f"the extracted input is {z.real:.1f}{z.imag:+.1f}j ohm after {lna.REFINE_STEPS} steps")
    after = {"lg": spirals["lg"], "ls": spirals["ls"], "cex": lna.mim_capacitance(side, units)}
    return {"before": before, "after": after, "wiring": wiring, "first": first, "last": z, "runs": runs}


def spiral_toml(spiral):
    return f"{{ w = {spiral.w:g}, s = {spiral.s:g}, d = {spiral.d:g}, nr_r = {spiral.turns} }}"


def write(result, path):
    lines = [f"# Generated by {COMMAND}, do not edit.",
             "# Lg, Ls and Cex of the LNA, retuned once on the extracted first stage at tt for 50 ohm at 2.44 GHz.",
             f"wiring_gate_source_ff = {result['wiring'] * 1e15:.2f}", f"runs = {result['runs']}"]
    for part, z in (("before", result["first"]), ("after", result["last"])):
        sizes = result[part]
        lines += ["", f"[{part}]", f"lg = {spiral_toml(sizes['lg'])}", f"ls = {spiral_toml(sizes['ls'])}",
                  f"cex_ff = {sizes['cex'] * 1e15:.2f}", f"zin_ohm = [{z.real:.2f}, {z.imag:.2f}]"]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """The retuned Lg, Ls and Cex, as the sizing takes them."""
    path = Path(path)
    if not path.is_file():
        raise lna.SizingError(f"no retune file {path}")
    try:
        after = tomllib.loads(path.read_text())["after"]
        spirals = {role: lna.Spiral(float(after[role]["w"]), float(after[role]["s"]), float(after[role]["d"]),
                                    int(after[role]["nr_r"])) for role in ("lg", "ls")}
        return spirals["lg"], spirals["ls"], float(after["cex_ff"]) * 1e-15
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise lna.SizingError(f"{path}: not a retune file ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rfcells.sizing.retune", description=__doc__)
    parser.add_argument("--extracted", required=True, help="build/extracted/lna_first_stage.spice")
    parser.add_argument("--write", default=str(RETUNE), help="rfcells/sizing/lna_retune.toml")
    parser.add_argument("--folder", help="run folder, a new temporary one by default")
    args = parser.parse_args(argv)

    try:
        text = Path(args.extracted).read_text()
        result = retune(text, lna.Runner(Path(args.folder or tempfile.mkdtemp(prefix="lna_retune_")).resolve()))
    except (OSError, RetuneError, lna.SizingError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for part, z in (("before", result["first"]), ("after", result["last"])):
        sizes = result[part]
        print(f"{part}: Lg {sizes['lg'].text()}, Ls {sizes['ls'].text()}, Cex {sizes['cex'] * 1e15:.1f} fF, "
              f"Zin {z.real:.1f}{z.imag:+.1f}j ohm")
    print(f"wiring beside Cex {result['wiring'] * 1e15:.1f} fF, {result['runs']} runs")
    write(result, args.write)
    print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
