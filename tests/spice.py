"""The project's ngspice runner for the tests, with the helpers that only tests use."""

import subprocess
from pathlib import Path

from rfcells.spice import (ERROR, LIBRARIES, MOS_CORNERS, NUMBER, OSDI, PASSIVE_CORNERS, KitNgspice,  # noqa: F401
                           kit_models, model_header, read_figure, run_ngspice, run_spicelib, write_spiceinit)


def altered_card(tmp_path, source, old, new, card):
    """The card of a case file with one piece of its text replaced, read from a copy."""
    from rfcells.gate_capacitance import read_card

    text = Path(source).read_text()
    assert old in text
    path = tmp_path / "card.lib"
    path.write_text(text.replace(old, new))
    return read_card(path, card)


def signoff_schematic_log(root, bench, corner="tt"):
    """The run log of signoff sim of one bench of signoff/primitives.toml on the schematics."""
    result = subprocess.run(["signoff", "sim", "signoff/primitives.toml", bench, "--corner", corner, "--schematic"],
                            cwd=root, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = Path(root) / "build" / "signoff" / f"primitives.sim.{bench}" / "spec" / bench / corner / "run.log"
    return log.read_text()
