"""SPICE writer: exactly the devices in a record, one instance line each."""

TERMINAL_ORDER = ("d", "g", "s", "b")


def value(nm):
    return f"{nm / 1000:g}u"


def device_line(device):
    nets = " ".join(device.terminals[key] for key in TERMINAL_ORDER)
    params = dict(device.params)
    if "m" in params:
        raise ValueError(f"device {device.name} carries m=; repeat the instance instead")
    words = [f"w={value(params.pop('w'))}", f"l={value(params.pop('l'))}", f"ng={int(params.pop('ng'))}"]
    words += [f"{key}={val}" for key, val in sorted(params.items())]
    return f"X{device.name} {nets} {device.model} {' '.join(words)}"


def write(record, ports, source):
    lines = [f"* {record.cell_name}: written by rfcells.netlist from {source}; do not edit",
             f".subckt {record.cell_name} {' '.join(ports)}"]
    lines += [device_line(device) for device in record.devices]
    lines += [".ends", ""]
    return "\n".join(lines)
