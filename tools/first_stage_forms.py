"""One bench of the LNA's first stage on its extracted rows or fingers, with the environment that signoff gives it.

signoff holds an extracted netlist to the schematic, and the finger form has a transistor for every finger, so
signoff sim can't run it. The header holds the corner's models, temperature and supply and the spiral library,
as the sizing code writes them.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfcells.sizing import lna  # noqa: E402

BENCHES = ("sp", "noise", "iip3")
NETLISTS = {"rows": "build/extracted/lna_first_stage.spice",
            "fingers": "build/extracted/lna_first_stage.fingers.spice"}
FOLDER = ROOT / "build" / "forms"


def run(bench, form, corner, short=False):
    """The bench's printed figures and its wall-clock time in seconds."""
    netlist = ROOT / NETLISTS[form]
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist} is missing; rfcells.pex writes it")
    folder = FOLDER / form / corner / (f"{bench}_short" if short else bench)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(lna.Runner(folder).header(corner))

    _, vdd, temperature, _, _ = lna.CORNERS[corner]
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temperature:g}", SIGNOFF_CORNER=corner)
    command = [sys.executable, "benches/lna_first_stage_bench.py", bench] + (["--short"] if short else [])
    began = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - began
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed on the {form} at {corner}:\n{done.stderr[-2000:]}")
    return done.stdout, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--form", choices=sorted(NETLISTS), default="rows")
    parser.add_argument("--corner", choices=sorted(lna.CORNERS), default="tt")
    parser.add_argument("--short", action="store_true", help="the bench's short form")
    args = parser.parse_args(argv)

    try:
        output, seconds = run(args.bench, args.form, args.corner, args.short)
    except (OSError, RuntimeError) as error:
        print(f"error: first_stage_forms: {error}", file=sys.stderr)
        return 1
    print(f"{args.bench}{' --short' if args.short else ''} {args.form} {args.corner}")
    print(output.rstrip())
    print(f"seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
