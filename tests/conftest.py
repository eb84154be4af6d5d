import json
import os
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"


def laid_out_designs():
    """The committed descriptions whose build draws a layout, every one but a block still on its schematic."""
    from rfcells import description
    return [path for path in sorted((ROOT / "designs").glob("*.toml")) if description.read(path).layout]


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs signoff or another outside tool for up to a minute; make check "
                                       "runs it with the rest")


@pytest.fixture
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, and the tests read the ihp-sg13g2 kit under it")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under {root}")
    return path


def build_cell(description, folder):
    """The layout build that make runs, on one description into its own folder."""
    from rfcells.kit import sg13g2

    # the kit's PCell library writes fixed file names in TMPDIR, which builds running together would share
    with tempfile.TemporaryDirectory() as scratch:
        env = dict(sg13g2.klayout_environment(), TMPDIR=scratch)
        return subprocess.run(
            ["klayout", "-zz", "-r", str(ROOT / "tools" / "build_cell.py"), "-rd", f"description={description}",
             "-rd", f"build={folder}"],
            env=env, capture_output=True, text=True)


def assert_refused(module, params, parameter):
    """The primitive's build refuses the size, and the message starts with the parameter's name."""
    import klayout.db as db

    from rfcells.kit import sg13g2
    from rfcells.parameters import SizeError

    with pytest.raises(SizeError) as error:
        module.build(db.Layout(), sg13g2, "refused", params)
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"parameter {parameter} ")


def built_record(cell):
    """The record that make build wrote for the cell."""
    from rfcells.record import Record

    path = BUILD / "records" / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    return Record.from_dict(json.loads(path.read_text()))


def built_layout(cell):
    """The layout that make build wrote for the cell."""
    import klayout.db as db

    path = BUILD / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing, so run make build first")
    layout = db.Layout()
    layout.read(str(path))
    return layout
