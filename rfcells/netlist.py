"""SPICE writer for exactly the devices in a record, one instance line each."""

from rfcells.parameters import micrometres

TERMINAL_ORDER = ("d", "g", "s", "b")


def device_line(device):
    nets = " ".join(device.terminals[key] for key in TERMINAL_ORDER)
    params = dict(device.params)
    if "m" in params:
        raise ValueError(f"device {device.name} carries m=, so repeat the instance instead")
    words = [f"w={micrometres(params.pop('w'))}", f"l={micrometres(params.pop('l'))}", f"ng={int(params.pop('ng'))}"]
    words += [f"{key}={val}" for key, val in sorted(params.items())]
    return f"X{device.name} {nets} {device.model} {' '.join(words)}"


def write(record, ports, source):
    lines = [f"* {record.cell_name} written by rfcells.netlist from {source}, do not edit",
             f".subckt {record.cell_name} {' '.join(ports)}"]
    lines += [device_line(device) for device in record.devices]
    lines += [".ends", ""]
    return "\n".join(lines)
