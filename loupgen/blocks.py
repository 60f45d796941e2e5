import re

from . import names, rows
from .errors import ParameterError
from .mos import with_dummies

SHAPE = "(name, drain, gate, source, fingers)"


def check_devices(devices):
    if not isinstance(devices, (list, tuple)) or not devices:
        raise ParameterError("devices", f"{devices!r} must be a list of one or more {SHAPE} tuples")
    taken = set()
    for device in devices:
        if not isinstance(device, (list, tuple)) or len(device) != 5:
            raise ParameterError("devices", f"{device!r} is not a {SHAPE} tuple")
        name, drain, gate, source, fingers = device
        names.check(name, "devices", "device name")

        # SPICE names are case-blind, so a device named DUMMY0 would collide with the first dummy's line.
        if re.fullmatch(r"dummy\d*", name, re.IGNORECASE):
            raise ParameterError("devices", f"device name {name!r} is kept for the tied-off end fingers")
        if name.lower() in taken:
            raise ParameterError("devices", f"two devices are named {name!r}")
        taken.add(name.lower())

        for net in (drain, gate, source):
            names.check(net, "devices", f"net of device {name}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise ParameterError("devices", f"device {name} has {fingers!r} fingers, which must be a whole number "
                                            "of at least 1")


def port_order(devices, rail):
    """Nets in order of first use, drain, gate and source of each device, with the rail last."""
    nets = [net for _, drain, gate, source, _ in devices for net in (drain, gate, source)]
    return [net for net in dict.fromkeys(nets) if net != rail] + [rail]


def segment(device, rail, dummies):
    name, drain, gate, source, fingers = device
    columns = [drain if index % 2 else source for index in range(fingers + 1)]
    if dummies:
        return with_dummies(columns, [gate] * fingers, [name] * fingers, rail)
    return rows.Segment(columns, [gate] * fingers, [name] * fingers)


def layout(name, kind, w, l, devices, rail, ports, dummies=True, order=None):
    """One row with a diffusion segment a device; the block carries no matching marker."""
    segments = [segment(device, rail, dummies) for device in devices]
    listed = [rows.Device(device[0], *device[1:4]) for device in devices]
    return rows.Block(name, kind, w, l, [rows.Row(segments)], listed, rail, ports, None, order)
