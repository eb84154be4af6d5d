"""ngspice runs with the kit's models and one thread, for the sizing code and the hand checks."""

import re
import shutil
import subprocess
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

LIBRARIES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"^\s*error", re.MULTILINE | re.IGNORECASE)


def kit_models(kit_root):
    """The kit's ngspice folder, once every library that the header and the runner load is in it."""
    folder = Path(kit_root) / "libs.tech" / "ngspice"
    needed = [folder / "models" / name for name in LIBRARIES.values()]
    needed += [folder / "osdi" / name for name in OSDI]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"the kit has no {', '.join(missing)}")
    return folder


def model_header(models, corner, temperature, vdd=None, res="typ", cap="typ"):
    """Lines for the transistor, resistor and capacitor corners, the temperature and the supply."""
    if corner not in MOS_CORNERS:
        raise ValueError(f"no transistor corner {corner!r} in the kit, only {', '.join(MOS_CORNERS)}")
    for family, name in (("res", res), ("cap", cap)):
        if name not in PASSIVE_CORNERS:
            raise ValueError(f"no {family} corner {name!r} in the kit, only {', '.join(PASSIVE_CORNERS)}")

    sections = {"mos": f"mos_{corner}", "res": f"res_{res}", "cap": f"cap_{cap}"}
    lines = [f".lib {Path(models) / 'models' / LIBRARIES[family]} {section}" for family, section in sections.items()]
    lines.append(f".temp {temperature}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def read_figure(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one line '{name} = number' in ngspice's output, found {len(found)}")
    return float(found[0])


class KitNgspice(NGspiceSimulator):
    """spicelib's ngspice without a compatibility mode, since the kit's cards are written for ngspice itself."""


KitNgspice.set_compatibility_mode(None)


def write_spiceinit(folder, models):
    # ngspice reads .spiceinit from its working folder, so the OSDI models load from here
    init = ["set num_threads=1", "set numdgt=10"]
    init += [f"osdi {Path(models) / 'osdi' / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(init) + "\n")


def run_ngspice(deck_text, folder, models, program="ngspice"):
    """ngspice's output for the deck, run in batch in the given folder."""
    if shutil.which(program) is None:
        raise FileNotFoundError(f"{program} is not on PATH")

    folder = Path(folder)
    write_spiceinit(folder, models)

    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    result = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or ERROR.search(output):
        raise RuntimeError(f"ngspice failed on {deck}:\n{output}")
    return output


def run_under_spicelib(deck_text, folder, models):
    """The deck's path, spicelib's exit status and ngspice's log, from a run in the given folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, models)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    status = KitNgspice.run(deck, cwd=folder, exe_log=True)
    logs = [deck.with_suffix(".exe.log"), deck.with_suffix(".log")]
    return deck, status, "".join(log.read_text() for log in logs if log.is_file())


def run_spicelib(deck_text, folder, models):
    """The raw file of a deck of dot analyses, which spicelib runs with ngspice in the given folder."""
    deck, status, output = run_under_spicelib(deck_text, folder, models)
    raw = deck.with_suffix(".raw")
    if status != 0 or ERROR.search(output) or not raw.is_file():
        raise RuntimeError(f"ngspice failed on {deck} under spicelib:\n{output}")
    return RawRead(raw)


def run_printed(deck_text, folder, models):
    """The log of a deck whose control block prints its figures, which spicelib runs with ngspice."""
    deck, status, output = run_under_spicelib(deck_text, folder, models)
    if status != 0 or ERROR.search(output):
        raise RuntimeError(f"ngspice failed on {deck} under spicelib:\n{output}")
    return output
