from dataclasses import dataclass, field

PORTS = ["VINP", "VINN", "VCM", "VREFA", "VREFB", "VCML", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}

# CAPACITORS
# CIN is eight and CREF two units a side, so that every group has an even count and shares the centroid of
# its side's array. The ratio CREF/CIN = 1/4 puts the threshold at (VREFA - VREFB) / 4. Each side has an array
# of its own, drawn from one cell, so that both top plates carry the same wiring.
UNIT = 2530  # nm, a 10.0 fF cap_cmim at 1.5 fF/um2 and 0.04 fF/um, on Magic's 10 nm grid
UNITS = {"cin": 8, "cref": 2}  # a side
SIDES = {  # top plate: bottom plate of each group
    "TP": {"cin": "BIP", "cref": "BRP"},
    "TN": {"cin": "BIN", "cref": "BRN"},
}
CAPACITORS = {  # group: (top plate, bottom plate, units)
    f"{group}{top[-1].lower()}": (top, bottom, UNITS[group])
    for top, bottoms in SIDES.items() for group, bottom in bottoms.items()
}

# The input capacitance a comparator may put on each side of the stage input while it tracks, switches
# included. The sizing counts this figure for every comparator of the next stage, and the comparator
# bench holds the extracted cell to it.
INPUT_CAP = 0.12e-12  # F


@dataclass
class Block:
    """MOS devices of one kind, finger width and length, drawn as one loupgen primitive."""

    name: str
    kind: str
    w: int  # nm, one finger
    l: int  # nm
    devices: list = field(default_factory=list)  # (name, drain, gate, source, fingers)
    primitive: str = "block"  # block, switch or diffpair
    order: dict | None = None  # tracks and straps of a block, see loupgen's block
    sides: dict | None = None  # drawn once a side from one cell: side letter to the nets of that side
    dummies: bool = True  # tied-off end fingers on each device's diffusion


# The bottom-plate switches of each side are one cell placed twice, so both sides carry the same wiring.
SWITCH_SIDES = {
    "P": {"BI": "BIP", "BR": "BRP", "VIN": "VINP", "VREF": "VREFA"},
    "N": {"BI": "BIN", "BR": "BRN", "VIN": "VINN", "VREF": "VREFB"},
}


def chain(kind):
    """The clock chain's devices of one kind, its latch branch nearest the straps.

    Tracks of nets that switch the same way stand together, and a rail parts the two groups, so that no
    inverter's input track runs beside its own output."""
    rail, letter = RAILS[kind], kind[0].upper()
    stages = [("MD3", "CLKL", "D2", 6), ("MD2", "D2", "D1", 4), ("MD1", "D1", "CLKB", 3), ("MK5", "CLKBB", "CLKB", 8),
              ("MK4", "CLKB", "CK3", 14), ("MK3", "CK3", "CLKS", 10), ("MK2", "CLKS", "CLKSB", 5),
              ("MK1", "CLKSB", "CLK", 3)]
    return Block(f"{kind[0]}chain", kind, 4000 if kind == "pmos" else 2000, 130,
                 [(name + letter, output, gate, rail, fingers) for name, output, gate, fingers in stages], order={
        "columns": [rail, "CLKL", "D1", "CLKBB", "CK3", "CLKSB", rail, "D2", "CLKB", "CLKS", rail],
        "gates": [rail, "D1", "CK3", "CLKSB", rail, "D2", "CLKB", "CLKS", "CLK", rail],
        "straps": [rail, "CLKL", "D1", "CLKBB", "CK3", "CLKSB", rail, "D2", "CLKB", "CLKS", "CLK"],
        "full": False,
    })


# MOS DEVICES
# The latch, its reset, the clock chain and the output inverters form the core, which is drawn as one stack
# so that its inner nets are wired locally. The bottom-plate switches stand beside the capacitor array.
BLOCKS = [
    # core, bottom to top
    Block("ntail", "nmos", 2000, 130, [
        ("MTPN", "TP", "CLKS", "VCML", 1), ("MTAIL", "TAIL", "CLKL", "VSS", 12), ("MTNN", "TN", "CLKS", "VCML", 1),
    ], order={
        "columns": ["VSS", "TP", "VSS", "TN", "VSS", "VCML", "TAIL"],
        "gates": ["VSS", "CLKS", "CLKL"],
        "straps": ["VSS", "TP", "VSS", "TN", "VSS", "VCML", "TAIL", "CLKS", "CLKL"],
    }),
    Block("preset", "pmos", 2000, 130, [("MTPP", "TP", "CLKSB", "VCML", 1), ("MTNP", "TN", "CLKSB", "VCML", 1)],
          order={
        "columns": ["VDD", "TP", "VDD", "TN", "VDD", "VCML"],
        "gates": ["VDD", "CLKSB"],
        "straps": ["VDD", "TP", "VDD", "TN", "VDD", "VCML", "CLKSB"],
    }),
    Block("pair", "nmos", 4000, 200, [("M1", "XP", "TP", "TAIL", 4), ("M2", "XN", "TN", "TAIL", 4)], "diffpair"),
    Block("nlatch", "nmos", 4000, 200, [("M3", "LP", "LN", "XP", 2), ("M4", "LN", "LP", "XN", 2)], order={
        "columns": ["VSS", "XP", "LP", "VSS", "LN", "XN", "VSS"],
        "gates": ["VSS", "LN", "VSS", "LP", "VSS"],
        "straps": ["VSS", "XP", "LP", "VSS", "LN", "XN", "VSS"],
    }, dummies=False),
    Block("platch", "pmos", 2000, 200, [
        ("MR3", "XP", "CLKL", "VDD", 1), ("MR1", "LP", "CLKL", "VDD", 1),
        ("M5", "LP", "LN", "VDD", 4), ("M6", "LN", "LP", "VDD", 4),
        ("MR2", "LN", "CLKL", "VDD", 1), ("MR4", "XN", "CLKL", "VDD", 1),
    ], order={
        "columns": ["VDD", "XP", "LP", "VDD", "LN", "XN", "VDD"],
        "gates": ["VDD", "LN", "VDD", "LP", "VDD", "CLKL"],
        "straps": ["VDD", "XP", "LP", "VDD", "LN", "XN", "VDD", "CLKL"],
    }, dummies=False),
    Block("pout", "pmos", 4000, 130, [("MOPP", "OUTP", "LN", "VDD", 1), ("MONP", "OUTN", "LP", "VDD", 1)], order={
        "columns": ["VDD", "OUTP", "VDD", "OUTN", "VDD"],
        "gates": ["VDD", "LN", "VDD", "LP", "VDD"],
        "straps": ["VDD", "LN", "VDD", "LP", "VDD", "OUTP", "VDD", "OUTN", "VDD"],
    }, dummies=False),
    Block("nout", "nmos", 2000, 130, [("MOPN", "OUTP", "LN", "VSS", 1), ("MONN", "OUTN", "LP", "VSS", 1)], order={
        "columns": ["VSS", "OUTP", "VSS", "OUTN", "VSS"],
        "gates": ["VSS", "LN", "VSS", "LP", "VSS"],
        "straps": ["VSS", "LN", "VSS", "LP", "VSS", "OUTP", "VSS", "OUTN", "VSS"],
    }, dummies=False),

    # clock chain, its latch branch nearest the straps
    # Tracks of nets that switch the same way stand together, and a rail parts the two groups, so that no
    # inverter's input track runs beside its own output.
    chain("pmos"), chain("nmos"),

    # bottom plates: input tracking, CREF to VCM and to the references, CIN to VDD after sampling
    Block("ptrack", "pmos", 2000, 130, [
        ("MPI", "BI", "CK3", "VIN", 4), ("MPC", "BR", "CK3", "VCM", 1), ("MPR", "BR", "CLKB", "VREF", 4),
    ], sides=SWITCH_SIDES),
    Block("ntrack", "nmos", 1000, 130, [
        ("MNI", "BI", "CLKB", "VIN", 4), ("MNC", "BR", "CLKB", "VCM", 1), ("MNR", "BR", "CLKBB", "VREF", 12),
    ], sides=SWITCH_SIDES),
    Block("pull", "pmos", 2000, 130, [("MU", "BI", "CLKB", "VDD", 6)], "switch", sides=SWITCH_SIDES),
]
CORE = ["ntail", "preset", "pair", "nlatch", "platch", "pout", "nout"]  # the latch stack, bottom to top
CHAIN = ["pchain", "nchain"]  # the clock chain stack, bottom to top


def um(value_nm):
    return f"{value_nm / 1000:g}u"


def dummies(block):
    """The tied-off end fingers that loupgen draws for a block, as (name, drain, gate, source) with the rail as gate.

    A block or switch device has one at each end of its own diffusion, on its end columns (the source, and the
    source or drain after the last finger); a pair row has one at each end, on the common source."""
    rail = RAILS[block.kind]
    if not block.dummies:
        return []
    if block.primitive == "diffpair":
        source = block.devices[0][3]
        return [(f"{block.devices[0][0]}D{index}", source, rail, source) for index in (1, 2)]
    ends = []
    for name, drain, _, source, fingers in block.devices:
        last = drain if fingers % 2 else source
        ends += [(f"{name}D1", source, rail, source), (f"{name}D2", last, rail, last)]
    return ends


def placements(block):
    """(side letter, nets of that side) for every place the block is drawn; one place without sides."""
    return list(block.sides.items()) if block.sides else [("", {})]


def expanded(block):
    """The block's devices and dummies as (name, drain, gate, source, fingers) with the comparator's nets, one
    copy a side, each device named with its side letter."""
    listed = block.devices + [(*dummy, 1) for dummy in dummies(block)]
    result = []
    for letter, nets in placements(block):
        for name, drain, gate, source, fingers in listed:
            result.append((name + letter, nets.get(drain, drain), nets.get(gate, gate), nets.get(source, source),
                           fingers))
    return result


def devices():
    """Every device as (name, model, pins, size), MOS pins in D G S B order, the layout's dummies included."""
    table = []
    for group, (top, bottom, units) in CAPACITORS.items():
        table.append((f"C{group.upper()}", "cap_cmim", [top, bottom], f"w={um(UNIT)} l={um(UNIT)} m={units}"))
    for block in BLOCKS:
        body = RAILS[block.kind]
        for name, drain, gate, source, fingers in expanded(block):
            table.append((name, MODELS[block.kind], [drain, gate, source, body],
                          f"w={um(block.w)} l={um(block.l)} ng=1 m={fingers}"))
    return table


def netlist(name="mdac_comp"):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, model, pins, size in devices():
        lines.append(f"X{device} {' '.join(pins)} {model} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(netlist(), end="")
