"""The process kit behind one module, so that a second kit can be added beside it."""

import importlib

KITS = {"ihp-sg13g2": "rfcells.kit.sg13g2"}


class KitError(ValueError):
    pass


def load(name):
    if name not in KITS:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit '{name}', this library knows {known}")
    return importlib.import_module(KITS[name])
