from dataclasses import dataclass, field

PORTS = ["VINP", "VINN", "VCM", "VREFA", "VREFB", "VCML", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# CAPACITORS
# CIN is eight and CREF two units a side, so that every group has an even count and shares the array's
# centroid. The ratio CREF/CIN = 1/4 puts the threshold at (VREFA - VREFB) / 4.
UNIT = 6400  # nm, a 62.5 fF cap_cmim at 1.5 fF/um2 and 0.04 fF/um
CAPACITORS = {
    # group: (top plate, bottom plate, units)
    "cinp": ("TP", "BIP", 8),
    "crefp": ("TP", "BRP", 2),
    "cinn": ("TN", "BIN", 8),
    "crefn": ("TN", "BRN", 2),
}


@dataclass
class Block:
    """MOS devices of one kind, finger width and length, drawn as one loupgen primitive."""

    name: str
    kind: str
    w: int  # nm, one finger
    l: int  # nm
    devices: list = field(default_factory=list)  # (name, drain, gate, source, fingers)
    primitive: str = "block"  # block, switch or diffpair


# MOS DEVICES
BLOCKS = [
    # StrongARM latch
    Block("pair", "nmos", 1000, 200, [("M1", "XP", "TP", "TAIL", 16), ("M2", "XN", "TN", "TAIL", 16)], "diffpair"),
    Block("nlatch", "nmos", 1000, 200, [("M3", "LP", "LN", "XP", 8), ("M4", "LN", "LP", "XN", 8)]),
    Block("platch", "pmos", 1000, 200, [
        ("M5", "LP", "LN", "VDD", 8), ("M6", "LN", "LP", "VDD", 8),
        ("MR1", "LP", "CLKL", "VDD", 4), ("MR2", "LN", "CLKL", "VDD", 4),
        ("MR3", "XP", "CLKL", "VDD", 4), ("MR4", "XN", "CLKL", "VDD", 4),
    ]),

    # clock chain, sized for the wiring of the composed layout
    Block("nchain", "nmos", 1000, 130, [
        ("MK1N", "CLKSB", "CLK", "VSS", 4), ("MK2N", "CLKS", "CLKSB", "VSS", 4),
        ("MK3N", "CK3", "CLKS", "VSS", 8), ("MK4N", "CLKB", "CK3", "VSS", 16),
        ("MK5N", "CLKBB", "CLKB", "VSS", 8),
        ("MD1N", "D1", "CLKB", "VSS", 3), ("MD2N", "D2", "D1", "VSS", 3), ("MD3N", "CLKL", "D2", "VSS", 12),
    ]),
    Block("pchain", "pmos", 2000, 130, [
        ("MK1P", "CLKSB", "CLK", "VDD", 4), ("MK2P", "CLKS", "CLKSB", "VDD", 4),
        ("MK3P", "CK3", "CLKS", "VDD", 8), ("MK4P", "CLKB", "CK3", "VDD", 16),
        ("MK5P", "CLKBB", "CLKB", "VDD", 8),
        ("MD1P", "D1", "CLKB", "VDD", 3), ("MD2P", "D2", "D1", "VDD", 3), ("MD3P", "CLKL", "D2", "VDD", 12),
    ]),

    # top-plate reset, CREF to VCM, latch tail and output inverters
    Block("nlogic", "nmos", 1000, 130, [
        ("MTPN", "TP", "CLKS", "VCML", 2), ("MTNN", "TN", "CLKS", "VCML", 2),
        ("MCPN", "BRP", "CLKB", "VCM", 2), ("MCNN", "BRN", "CLKB", "VCM", 2),
        ("MTAIL", "TAIL", "CLKL", "VSS", 24),
        ("MOPN", "OUTP", "LN", "VSS", 3), ("MONN", "OUTN", "LP", "VSS", 3),
    ]),
    Block("plogic", "pmos", 2000, 130, [
        ("MCPP", "BRP", "CK3", "VCM", 2), ("MCNP", "BRN", "CK3", "VCM", 2),
        ("MOPP", "OUTP", "LN", "VDD", 3), ("MONP", "OUTN", "LP", "VDD", 3),
    ]),

    # bottom plates: input tracking and CREF to the references
    Block("ntrack", "nmos", 2000, 130, [
        ("MIPN", "BIP", "CLKB", "VINP", 4), ("MINN", "BIN", "CLKB", "VINN", 4),
        ("MRPN", "BRP", "CLKBB", "VREFA", 8), ("MRNN", "BRN", "CLKBB", "VREFB", 8),
    ]),
    Block("ptrack", "pmos", 4000, 130, [
        ("MIPP", "BIP", "CK3", "VINP", 4), ("MINP", "BIN", "CK3", "VINN", 4),
        ("MRPP", "BRP", "CLKB", "VREFA", 8), ("MRNP", "BRN", "CLKB", "VREFB", 8),
    ]),

    # CIN bottom plates to VDD after sampling
    Block("pullp", "pmos", 4000, 130, [("MUP", "BIP", "CLKB", "VDD", 4)], "switch"),
    Block("pulln", "pmos", 4000, 130, [("MUN", "BIN", "CLKB", "VDD", 4)], "switch"),
]


def um(value_nm):
    return f"{value_nm / 1000:g}u"


def dummies(block):
    """The tied-off end fingers that loupgen draws for a block, as (name, drain, gate, source) with the rail as gate.

    A block or switch device has one at each end of its own diffusion, on its end columns (the source, and the
    source or drain after the last finger); a pair row has one at each end, on the common source."""
    rail = RAILS[block.kind]
    if block.primitive == "diffpair":
        source = block.devices[0][3]
        return [(f"{block.devices[0][0]}D{index}", source, rail, source) for index in (1, 2)]
    ends = []
    for name, drain, _, source, fingers in block.devices:
        last = drain if fingers % 2 else source
        ends += [(f"{name}D1", source, rail, source), (f"{name}D2", last, rail, last)]
    return ends


def devices():
    """Every device as (name, model, pins, size), MOS pins in D G S B order, the layout's dummies included."""
    table = []
    for group, (top, bottom, units) in CAPACITORS.items():
        table.append((f"C{group.upper()}", "cap_cmim", [top, bottom], f"w={um(UNIT)} l={um(UNIT)} m={units}"))
    for block in BLOCKS:
        body = RAILS[block.kind]
        for name, drain, gate, source, fingers in block.devices:
            table.append((name, MODELS[block.kind], [drain, gate, source, body],
                          f"w={um(block.w)} l={um(block.l)} ng=1 m={fingers}"))
        for name, drain, gate, source in dummies(block):
            table.append((name, MODELS[block.kind], [drain, gate, source, body],
                          f"w={um(block.w)} l={um(block.l)} ng=1 m=1"))
    return table


def netlist(name="mdac_comp"):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, model, pins, size in devices():
        lines.append(f"X{device} {' '.join(pins)} {model} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(netlist(), end="")
