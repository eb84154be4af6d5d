import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"


@pytest.fixture
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, and the tests read the ihp-sg13g2 kit under it")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under {root}")
    return path
