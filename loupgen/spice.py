from collections import Counter

from . import tech


def um(value_nm):
    return f"{value_nm / 1000:g}u"


def subcircuit(block):
    """The block's netlist from its device list, one line a device with its fingers as m."""
    model = tech.MODELS[block.kind]
    fingers = Counter()
    dummies = []
    for row in block.rows:
        for segment in row.segments:
            for index, name in enumerate(segment.devices):
                if name == "dummy":
                    dummies.append(segment.columns[index])
                else:
                    fingers[name] += 1
    lines = [f".subckt {block.name} {' '.join(block.ports)}"]
    for device in block.devices:
        lines.append(f"XM{device.name} {device.drain} {device.gate} {device.source} {block.body} {model} "
                     f"w={um(block.w)} l={um(block.l)} ng=1 m={fingers[device.name]}")
    for index, net in enumerate(dummies):
        lines.append(f"XMDUMMY{index} {net} {block.body} {net} {block.body} {model} w={um(block.w)} l={um(block.l)} ng=1 m=1")
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"
