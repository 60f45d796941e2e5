import math
from dataclasses import dataclass, field

from loupgen.primitives import block, caparray, compose, diffpair, mirror, resistor, stack, switch

from mdac.sizing.devices import OTA

PORTS = ["VINP", "VINN", "VOUTP", "VOUTN", "SENSEP", "SENSEN", "VCM", "VCMI", "IBIAS", "PH1", "VDD", "VSS"]
RAILS = {"nmos": "VSS", "pmos": "VDD"}


def nm(text):
    return round(float(text.rstrip("u")) * 1000)


def size(name):
    """Finger width and length in nm and the finger count of a device of OTA."""
    w, l, fingers = OTA[name]
    return nm(w), nm(l), fingers


@dataclass
class Part:
    """MOS devices of one kind and size of the op amp, drawn as one loupgen primitive."""

    name: str
    kind: str
    devices: list  # (name in OTA, drain, gate, source), or (name, drain, gate, source, fingers) for a share
    primitive: str = "block"  # block, mirror, diffpair or switch
    dummies: bool = True
    body: str | None = None
    connections: dict = field(default_factory=dict)  # mirror and diffpair ports to nets

    def listed(self):
        """The devices as (name, drain, gate, source, fingers), one finger size for all of them."""
        sizes = {size(device[0])[:2] for device in self.devices}
        if len(sizes) != 1:
            raise AssertionError(f"{self.name} mixes finger sizes {sorted(sizes)}")
        return [(device[0], *device[1:4], device[4] if len(device) == 5 else size(device[0])[2])
                for device in self.devices]


# MOS DEVICES
# Two stacks, each bottom to top: the first stage, and the second stage with the bias and the PH1 inverter. A
# block whose devices end on a signal net draws no dummies, because an end dummy there has its channel between
# two columns of that net and LVS keeps it as a device. The tail is four rows of 24 fingers, which keeps the
# stack as narrow as the pair.
FIRST = [
    Part("short", "nmos", [("MSH", "o1p", "PH1", "o1n")], "switch", dummies=False),
    Part("nload", "nmos", [("MBSP", "gnp", "xp", "VSS"), ("MLPA", "xp", "o1p", "VSS"), ("MLPB", "xp", "o1n", "VSS"),
                           ("MLNA", "xn", "o1p", "VSS"), ("MLNB", "xn", "o1n", "VSS"), ("MBSN", "gnn", "xn", "VSS")]),
    Part("ncascode", "nmos", [("MNCP", "o1p", "gnp", "xp"), ("MNCN", "o1n", "gnn", "xn")], dummies=False),
    Part("pbias", "pmos", [("MBIP", "gnp", "vbp", "VDD"), ("MBIN", "gnn", "vbp", "VDD")], dummies=False),
    *[Part(f"tail{index}", "pmos", [("MT", "st", "vbp", "VDD", 24)]) for index in range(1, 5)],
    Part("pair", "pmos", [("M1P", "yp", "VINP", "st"), ("M1N", "yn", "VINN", "st")], "diffpair", body="S",
         connections={"G1": "VINP", "G2": "VINN", "D1": "yp", "D2": "yn", "S": "st"}),
    Part("pcascode", "pmos", [("MCP", "o1p", "pcm", "yp"), ("MCN", "o1n", "pcm", "yn")], dummies=False),
]
FIRST_PORTS = ["VINP", "VINN", "o1p", "o1n", "PH1", "vbp", "pcm", "VDD", "VSS"]
# From the parts outwards. Each input and each first-stage output stands between rails, because with the
# spines in port order VINN ran beside o1p, and 18 fF from the first stage's output back to its input
# turned the loop positive below 100 kHz.
FIRST_SPINES = ["VSS", "gnp", "xp", "VSS", "xn", "gnn", "VSS", "yp", "st", "yn", "VDD", "VINP", "VDD", "VINN", "VDD",
                "PH1", "VSS", "o1p", "VSS", "o1n", "VSS", "vbp", "VDD", "pcm", "VDD"]

SECOND = [
    Part("nbias", "nmos", [("MB0", "IBIAS", "IBIAS", "VSS"), ("MB1", "vbp", "IBIAS", "VSS"),
                           ("MB3", "VCMI", "IBIAS", "VSS"), ("MB5", "pcm", "IBIAS", "VSS")], "mirror",
         connections={"IN": "IBIAS", "OUT1": "vbp", "OUT2": "VCMI", "OUT3": "pcm", "VSS": "VSS"}),
    Part("nref", "nmos", [("MRA", "vrefd", "o1p", "VSS"), ("MRB", "vrefd", "o1n", "VSS")], dummies=False),
    Part("nsecond", "nmos", [("M2P", "VOUTP", "o1p", "VSS"), ("M2N", "VOUTN", "o1n", "VSS")]),
    Part("inverter_n", "nmos", [("MI1", "ph1b", "PH1", "VSS")], dummies=False),
    Part("inverter_p", "pmos", [("MI2", "ph1b", "PH1", "VDD")], dummies=False),
    Part("pdiode", "pmos", [("MB2", "vbp", "vbp", "VDD")]),
    Part("pdiodes", "pmos", [("MB6", "pcm", "pcm", "ycas"), ("MRL", "vref", "vref", "VDD")], dummies=False),
    Part("psecondp", "pmos", [("M2LP", "VOUTP", "cmfb", "VDD")]),
    Part("psecondn", "pmos", [("M2LN", "VOUTN", "cmfb", "VDD")]),
    Part("replica", "pmos", [("MB4", "VCMI", "VCMI", "srep")], body="srep"),
]
SECOND_PORTS = ["VOUTP", "VOUTN", "VCMI", "IBIAS", "PH1", "o1p", "o1n", "vbp", "pcm", "ph1b", "cmfb", "vref", "vrefd",
                "srep", "ycas", "VDD", "VSS"]
SECOND_SPINES = ["VSS", "o1p", "VSS", "o1n", "VSS", "VOUTP", "VSS", "VOUTN", "VSS", "cmfb", "VDD", "vref", "vrefd", "VSS",
                 "vbp", "VDD", "pcm", "VDD", "VCMI", "srep", "ycas", "VDD", "IBIAS", "VSS", "PH1", "VSS", "ph1b", "VSS"]

# CMFB SWITCHES
# Every switch is a transmission gate of one cell: (NMOS, PMOS) names, A, B, NMOS gate, PMOS gate.
SWITCHES = {
    "P": [("S1PN", "S1PP", "VCM", "rpa", "PH1", "ph1b"), ("S2PN", "S2PP", "vref", "rpb", "PH1", "ph1b"),
          ("S3PN", "S3PP", "SENSEP", "rpa", "ph1b", "PH1"), ("S4PN", "S4PP", "cmfb", "rpb", "ph1b", "PH1")],
    "N": [("S1NN", "S1NP", "VCM", "rna", "PH1", "ph1b"), ("S2NN", "S2NP", "vref", "rnb", "PH1", "ph1b"),
          ("S3NN", "S3NP", "SENSEN", "rna", "ph1b", "PH1"), ("S4NN", "S4NP", "cmfb", "rnb", "ph1b", "PH1")],
}

# CAPACITORS
# caparray needs an even unit count a group, so each capacitor is drawn as units of equal area in parallel,
# whose side is the table's area split over the units on Magic's 10 nm grid.
CAPACITORS = {  # array: (groups as OTA name: top plate, bottom plate), units a group
    "cc": ({"CCP": ("o1p", "zp"), "CCN": ("o1n", "zn")}, 16),
    "cs": ({"CSP": ("SENSEP", "cmfb"), "CSN": ("SENSEN", "cmfb")}, 8),
    "cr": ({"CRP": ("rpa", "rpb"), "CRN": ("rna", "rnb")}, 8),
}

# RESISTORS
# A group's segments are in series, which LVS merges into one resistor of the table's length.
RESISTORS = {  # primitive: (OTA names with their ends, segments a group)
    "rz": ({"RZP": ("VOUTP", "zp"), "RZN": ("VOUTN", "zn")}, 2),
    "rref": ({"RREF": ("vref", "vrefd")}, 1),
    "rrep": ({"RREP": ("VDD", "srep")}, 2),
    "rcas": ({"RCAS": ("VDD", "ycas")}, 4),
}

# CHANNEL
# Each first-stage output runs between VSS shields, and the other pairs take neighbouring tracks over one span.
# The bias gates vbp and pcm and the replica's VCMI stand between rails and away from the clocks, because
# 31 fF from ph1b to vbp moved the tail's bias by about 3 mV on average in the transient.
TRACKS = ["VSS", "o1p", "VSS", "o1n", "VSS", "VINP", "VINN", "VSS", "zp", "zn", "VOUTP", "VOUTN", "VSS", "SENSEP",
          "SENSEN", "rpa", "rna", "rpb", "rnb", "cmfb", "vref", "vrefd", "VCM", "VCMI", "VSS", "IBIAS", "srep", "ycas",
          "VDD", "vbp", "VDD", "pcm", "VSS", "PH1", "VSS", "ph1b", "VSS"]
MATCHED = [("VINP", "VINN"), ("zp", "zn"), ("VOUTP", "VOUTN"), ("SENSEP", "SENSEN"), ("rpa", "rna"), ("rpb", "rnb")]


def unit_side(table_name, units):
    w, l = (nm(value) for value in OTA[table_name])
    return round(math.sqrt(w * l / units) / 10) * 10


def segment_length(table_name, segments):
    return nm(OTA[table_name][1]) // segments


def drawn(cell, spec):
    """The part as a loupgen primitive with its pins joined to the op amp's nets."""
    name = f"{cell}_{spec.name}"
    devices = spec.listed()
    w, l, _ = size(devices[0][0])
    if spec.primitive == "mirror":
        fingers = [device[4] for device in devices]
        ratios = tuple(count // fingers[0] for count in fingers[1:])
        if any(count != ratio * fingers[0] for count, ratio in zip(fingers[1:], ratios)):
            raise AssertionError(f"{spec.name} has outputs {fingers[1:]} that are no multiple of its input")
        return mirror(name, spec.kind, w, l, fingers[0], ratios), spec.connections
    if spec.primitive == "diffpair":
        return diffpair(name, spec.kind, w, l, devices[0][4], pattern="cross", body=spec.body), spec.connections
    if spec.primitive == "switch":
        [(_, drain, gate, source, fingers)] = devices
        primitive = switch(name, spec.kind, w, l, fingers, dummies=spec.dummies)
        return primitive, {"A": source, "B": drain, "G": gate, RAILS[spec.kind]: RAILS[spec.kind]}
    primitive = block(name, spec.kind, w, l, devices, dummies=spec.dummies, body=spec.body)
    return primitive, {port: port for port in primitive.ports}


def ota(cell="mdac_ota"):
    first = stack(f"{cell}_first", [(spec.name, *drawn(cell, spec)) for spec in FIRST], FIRST_PORTS,
                  spines=FIRST_SPINES)
    second = stack(f"{cell}_second", [(spec.name, *drawn(cell, spec)) for spec in SECOND], SECOND_PORTS,
                   spines=SECOND_SPINES)

    # One transmission gate cell serves every CMFB switch.
    n_w, n_l = (nm(value) for value in OTA["CMFB_SWITCH_N"][:2])
    p_w, p_l = (nm(value) for value in OTA["CMFB_SWITCH_P"][:2])
    if n_l != p_l:
        raise AssertionError("the CMFB switches need one length for both devices")
    fingers = (OTA["CMFB_SWITCH_N"][2], OTA["CMFB_SWITCH_P"][2])
    gate = switch(f"{cell}_tgate", "tgate", (n_w, p_w), n_l, fingers, dummies=False)
    switches = {}
    for side, entries in SWITCHES.items():
        switches[side] = [(f"{nmos[:2].lower()}{side.lower()}", gate,
                           {"A": a, "B": b, "GN": gn, "GP": gp, "VDD": "VDD", "VSS": "VSS"})
                          for nmos, _, a, b, gn, gp in entries]

    arrays = {}
    for name, (groups, units) in CAPACITORS.items():
        sides = {group.lower(): unit_side(group, units) for group in groups}
        tops = {group.lower(): top for group, (top, _) in groups.items()}
        primitive = caparray(f"{cell}_{name}", {group: units for group in sides}, sides, tops)
        joined = {top: top for top, _ in groups.values()}
        joined.update({group: bottom for group, (_, bottom) in groups.items()})
        joined["VSS"] = "VSS"
        arrays[name] = (name, primitive, joined)

    resistors = {}
    for name, (groups, segments) in RESISTORS.items():
        lengths = {segment_length(group, segments) for group in groups}
        widths = {nm(OTA[group][0]) for group in groups}
        if len(lengths) != 1 or len(widths) != 1:
            raise AssertionError(f"{name} needs one segment size for {list(groups)}")
        primitive = resistor(f"{cell}_{name}", {group.lower(): segments for group in groups}, widths.pop(),
                             lengths.pop())
        joined = {"VSS": "VSS"}
        for group, ends in groups.items():
            joined.update({f"{group}1": ends[0], f"{group}2": ends[1]})
        resistors[name] = (name, primitive, joined)

    # FLOORPLAN
    # The switches of the two sides stand mirrored about the refresh capacitors they serve, so both of their
    # plates take tracks of one span.
    parts = switches["P"] + [arrays["cr"]] + switches["N"][::-1] + [arrays["cs"]]
    parts += [("first", first, {port: port for port in FIRST_PORTS}), arrays["cc"], resistors["rz"]]
    parts += [("second", second, {port: port for port in SECOND_PORTS})]
    parts += [resistors["rref"], resistors["rrep"], resistors["rcas"]]
    return compose(cell, parts, PORTS, tracks=TRACKS, matched=MATCHED)


CELLS = {"mdac_ota": ota}
