# klayout -zz -r tools/build_cell.py -rd description=designs/CELL.toml -rd build=build
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db

from rfcells import description as reader
from rfcells import kit, netlist, tiler


def main(path, build):
    desc = reader.read(path)
    try:
        process = kit.load(desc.kit)
    except kit.KitError as error:
        raise kit.KitError(f"{path}: cell.kit: {error}") from None

    layout = db.Layout()
    layout.dbu = process.DBU
    layout.technology_name = process.TECHNOLOGY
    record = tiler.build(layout, process, desc)

    for folder in ("gds", "netlist", "records"):
        os.makedirs(os.path.join(build, folder), exist_ok=True)
    layout.write(os.path.join(build, "gds", f"{desc.name}.gds"))

    # record first, so that a netlister that changes the devices can't hide it from the tests
    with open(os.path.join(build, "records", f"{desc.name}.json"), "w") as handle:
        json.dump(record.to_dict(), handle, indent=1)
    with open(os.path.join(build, "netlist", f"{desc.name}.spice"), "w") as handle:
        handle.write(netlist.write(record, desc.ports, path))
    print(f"built {desc.name}: {len(record.devices)} devices")


try:
    main(description, build)  # noqa: F821, set by -rd
except (reader.DescriptionError, kit.KitError, tiler.TilerError, ValueError, RuntimeError) as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
