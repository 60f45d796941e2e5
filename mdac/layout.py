from loupgen.primitives import block, caparray, compose, diffpair, stack, switch

from mdac.comparator import BLOCKS, CHAIN, CORE, PORTS, RAILS, SIDES, UNIT, UNITS
from mdac.ota_layout import ota

# CHANNEL
# The top plates run between VSS shields, so that each half sees the same neighbours and never the other
# half. The bottom plates and inputs of the two sides stand in mirrored halves of the cell and share tracks
# that never overlap. The clocks run at the bottom, each between two rails.
PAIRS = [("TP", "TN"), ("OUTP", "OUTN"), ("BIP", "BIN"), ("BRP", "BRN"), ("VINP", "VINN")]
STATIC = ["VDD", "VCM", "VCML", "VREFA", "VREFB"]
CLOCKS = ["CLKL", "CLKS", "CLKSB", "CLK", "CK3", "CLKB", "CLKBB"]
CORE_PORTS = ["TP", "TN", "VCML", "CLKS", "CLKSB", "CLKL", "OUTP", "OUTN", "VDD", "VSS"]
CHAIN_PORTS = ["CLK", "CLKSB", "CLKS", "CK3", "CLKB", "CLKBB", "CLKL", "VDD", "VSS"]
TRACKS = ["VSS", "TP", "VSS", "TN", "VSS", "OUTP", "OUTN", "VSS", "BIP", "BIN", "BRP", "BRN", "VINP", "VINN"]
TRACKS += STATIC
for index, clock in enumerate(CLOCKS):
    TRACKS += ["VSS" if index % 2 else "VDD", clock]

# CORE SPINES
# From the core outwards, each half of the latch nodes and of the top plates stands mirrored between shields.
SPINES = ["VSS", "XP", "LP", "VSS", "LN", "XN", "VSS", "TN", "VSS", "TP", "VSS", "OUTP", "OUTN", "VSS", "TAIL",
          "VSS", "VCML", "VDD", "CLKL", "VSS", "CLKS", "VDD", "CLKSB", "VSS"]

# CHAIN SPINES
# Nets that switch the same way stand together, with a rail between the two groups.
CHAIN_SPINES = ["VSS", "CLKL", "D1", "CLKBB", "CK3", "CLKSB", "VDD", "D2", "CLKB", "CLKS", "CLK"]

def part(cell, spec):
    """One block of the device table as a loupgen primitive, with its pins joined to the comparator's nets."""
    name = f"{cell}_{spec.name}"
    rail = RAILS[spec.kind]
    if spec.primitive == "diffpair":
        (_, drain_1, gate_1, source, fingers), (_, drain_2, gate_2, _, _) = spec.devices
        primitive = diffpair(name, spec.kind, spec.w, spec.l, fingers, pattern="abba")
        return primitive, {"G1": gate_1, "G2": gate_2, "D1": drain_1, "D2": drain_2, "S": source, rail: rail}
    if spec.primitive == "switch":
        [(_, drain, gate, source, fingers)] = spec.devices
        primitive = switch(name, spec.kind, spec.w, spec.l, fingers)
        return primitive, {"A": source, "B": drain, "G": gate, rail: rail}
    primitive = block(name, spec.kind, spec.w, spec.l, spec.devices, order=spec.order, dummies=spec.dummies)
    return primitive, {port: port for port in primitive.ports}


def comparator(cell="mdac_comp"):
    array = caparray(f"{cell}_caps", UNITS, UNIT, {group: "TOP" for group in UNITS}, lines="short")
    arrays = []
    for top, bottoms in SIDES.items():
        joined = {"TOP": top, "VSS": "VSS"}
        joined.update({group.upper(): bottom for group, bottom in bottoms.items()})
        arrays.append((f"caps{top[-1].lower()}", array, joined))

    # FLOORPLAN
    # Each side's bottom-plate switches stand beside its own array, and the arrays beside the latch, so that
    # no bottom plate crosses the cell and both top plates take tracks of one length. The clock chain
    # stands last, beside the latch it fires.
    specs = {spec.name: spec for spec in BLOCKS}
    switches = ["ntrack", "ptrack", "pull"]
    if sorted(switches + CORE + CHAIN) != sorted(specs):
        raise AssertionError(f"the layout places {switches + CORE + CHAIN}, the device table holds {list(specs)}")
    # Every NWell of the core and the chain is on VDD, so their parts stand closer than the library's default.
    core = stack(f"{cell}_core", [(name, *part(cell, specs[name])) for name in CORE], CORE_PORTS, spines=SPINES,
                 gap=1000)
    chain = stack(f"{cell}_chain", [(name, *part(cell, specs[name])) for name in CHAIN], CHAIN_PORTS,
                  spines=CHAIN_SPINES, gap=1000)
    drawn = {name: part(cell, specs[name]) for name in switches}
    sides = {}
    for name in switches:
        primitive, connections = drawn[name]
        for letter, nets in specs[name].sides.items():
            joined = {port: nets.get(net, net) for port, net in connections.items()}
            sides.setdefault(letter, []).append((f"{name}{letter.lower()}", primitive, joined))
    positive, negative = arrays
    parts = sides["P"] + [positive, negative] + sides["N"][::-1]
    parts += [("core", core, {port: port for port in CORE_PORTS}), ("chain", chain, {port: port for port in CHAIN_PORTS})]
    return compose(cell, parts, PORTS, tracks=TRACKS, matched=[("TP", "TN")])

CELLS = {"mdac_comp": comparator, "mdac_ota": ota}
