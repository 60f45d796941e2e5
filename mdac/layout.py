from loupgen.primitives import block, caparray, compose, diffpair, switch

from mdac.comparator import BLOCKS, CAPACITORS, PORTS, RAILS, UNIT

# CHANNEL
# Each half of a differential net has VSS on one side and its partner or VSS on the other, so that both
# halves see the same neighbours. The latch nodes are kept apart by a shield of their own, and the clocks
# run at the bottom, below every pair, each between two rails.
PAIRS = [("TP", "TN"), ("LP", "LN"), ("XP", "XN"), ("OUTP", "OUTN"), ("BIP", "BIN"), ("BRP", "BRN"), ("VINP", "VINN")]
SPLIT = {"LP", "XP"}  # pairs with a shield between their halves
STATIC = ["VDD", "VCM", "VCML", "VREFA", "VREFB"]
CLOCKS = ["TAIL", "CLK", "CLKSB", "CLKS", "CK3", "CLKB", "CLKBB", "D1", "D2", "CLKL"]
TRACKS = ["VSS"]
for positive, negative in PAIRS:
    TRACKS += [positive, "VSS", negative, "VSS"] if positive in SPLIT else [positive, negative, "VSS"]
TRACKS += STATIC
for index, clock in enumerate(CLOCKS):
    TRACKS += ["VSS" if index % 2 else "VDD", clock]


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
    primitive = block(name, spec.kind, spec.w, spec.l, spec.devices)
    return primitive, {port: port for port in primitive.ports}


def comparator(cell="mdac_comp"):
    groups = {group: units for group, (_, _, units) in CAPACITORS.items()}
    tops = {group: top for group, (top, _, _) in CAPACITORS.items()}
    capacitors = caparray(f"{cell}_caps", groups, UNIT, tops)
    joined = {top: top for top in tops.values()}
    joined.update({group.upper(): bottom for group, (_, bottom, _) in CAPACITORS.items()})
    joined["VSS"] = "VSS"

    # ROW ORDER
    # The bottom-plate switches stand left of the array and the latch right of it, so that the top plates
    # reach the latch pair on the shortest tracks.
    specs = {spec.name: spec for spec in BLOCKS}
    left = ["ptrack", "pullp", "pulln", "ntrack"]
    right = ["pair", "nlatch", "platch", "nlogic", "plogic", "nchain", "pchain"]
    if sorted(left + right) != sorted(specs):
        raise AssertionError(f"the row order names {left + right}, the device table {list(specs)}")
    parts = [(name, *part(cell, specs[name])) for name in left]
    parts.append(("caps", capacitors, joined))
    parts += [(name, *part(cell, specs[name])) for name in right]
    return compose(cell, parts, PORTS, tracks=TRACKS)


CELLS = {"mdac_comp": comparator}
