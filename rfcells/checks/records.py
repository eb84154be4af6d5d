"""The record that the build wrote for a cell, as the layout check's items read it."""

import json

from rfcells.record import Record


class RecordError(ValueError):
    pass


def read(path, cell):
    """The cell's record, which must name the cell."""
    try:
        with open(path) as handle:
            record = Record.from_dict(json.load(handle))
    except FileNotFoundError:
        raise RecordError(f"no record {path}, which lists the cell's devices") from None
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise RecordError(f"record {path} can't be read ({type(error).__name__}: {error})") from None
    if record.cell_name != cell:
        raise RecordError(f"record {path} is of cell {record.cell_name!r}, not {cell}")
    return record


def parameters(device):
    if not isinstance(device.params, dict):
        raise RecordError(f"device {device.name} has parameters {device.params!r} in the record, not a table")
    return device.params
