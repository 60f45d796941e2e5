import math
from dataclasses import dataclass, field

from loupgen.primitives import block, caparray, compose, diffpair, mirror, mirrored, resistor, stack, switch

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
# Each half of the first and second stage is one stack drawn with the positive side's nets, and the negative
# half is its mirror image with the nets exchanged. From the bottom: the bias of the NMOS cascode's booster,
# the second stage's PMOS load, the NMOS devices and the PMOS cascode, so that the first-stage output and the
# output stand nearest the channel above. A block whose devices end on a signal net draws no dummies,
# because an end dummy there has its channel between two columns of that net and LVS keeps it as a device.
HALF = [
    Part("pbias", "pmos", [("MBIP", "gnp", "vbp", "VDD")], dummies=False),
    Part("load1", "pmos", [("M2LP", "VOUTP", "cmfb", "VDD", 18)]),
    Part("load2", "pmos", [("M2LP", "VOUTP", "cmfb", "VDD", 18)]),
    Part("nmos", "nmos", [("MBSP", "gnp", "xp", "VSS"), ("M2P", "VOUTP", "o1p", "VSS"), ("MRA", "vrefd", "o1p", "VSS"),
                          ("MNCP", "o1p", "gnp", "xp")], dummies=False),
    Part("cascode", "pmos", [("MCP", "o1p", "pcm", "yp")], dummies=False),
]
HALF_PORTS = ["o1p", "VOUTP", "xp", "yp", "pcm", "cmfb", "vrefd", "vbp", "VDD", "VSS"]
HALF_SPINES = ["o1p", "VOUTP", "VSS", "xp", "gnp", "VDD", "yp", "pcm", "cmfb", "vrefd", "vbp"]
INNER_NEGATIVE = {"gnp": "gnn"}  # the schematic's name of the half's inner net on the negative side
NEGATIVE = {"o1p": "o1n", "VOUTP": "VOUTN", "xp": "xn", "gnp": "gnn", "yp": "yn", "SENSEP": "SENSEN", "rpa": "rna",
            "rpb": "rnb"}

# The first stage's shared devices stand on the axis, the common-mode load and the short nearest the channel.
CENTRE = [
    *[Part(f"tail{index}", "pmos", [("MT", "st", "vbp", "VDD", 24)]) for index in range(1, 5)],
    Part("pair", "pmos", [("M1P", "yp", "VINP", "st"), ("M1N", "yn", "VINN", "st")], "diffpair", body="S",
         connections={"G1": "VINP", "G2": "VINN", "D1": "yp", "D2": "yn", "S": "st"}),
    Part("nload", "nmos", [("MLPA", "xp", "o1p", "VSS"), ("MLPB", "xp", "o1n", "VSS"), ("MLNB", "xn", "o1n", "VSS"),
                           ("MLNA", "xn", "o1p", "VSS")]),
    Part("short", "nmos", [("MSH", "o1p", "PH1", "o1n")], "switch", dummies=False),
]
CENTRE_PORTS = ["VINP", "VINN", "o1p", "o1n", "yp", "yn", "xp", "xn", "PH1", "vbp", "VDD", "VSS"]
# Each input stands between rails, away from the first-stage outputs, whose coupling back to the inputs
# turned the loop positive below 100 kHz in the first layout.
CENTRE_SPINES = ["o1p", "VSS", "o1n", "VSS", "xp", "xn", "yp", "yn", "VDD", "st", "VDD", "VINP", "VDD", "VINN", "VDD", "vbp",
                 "PH1"]

BIAS = [
    Part("nbias", "nmos", [("MB0", "IBIAS", "IBIAS", "VSS"), ("MB1", "vbp", "IBIAS", "VSS"),
                           ("MB3", "VCMI", "IBIAS", "VSS"), ("MB5", "pcm", "IBIAS", "VSS")], "mirror",
         connections={"IN": "IBIAS", "OUT1": "vbp", "OUT2": "VCMI", "OUT3": "pcm", "VSS": "VSS"}),
    Part("inverter_n", "nmos", [("MI1", "ph1b", "PH1", "VSS")], dummies=False),
    Part("inverter_p", "pmos", [("MI2", "ph1b", "PH1", "VDD")], dummies=False),
    Part("pdiode", "pmos", [("MB2", "vbp", "vbp", "VDD")]),
    Part("pdiodes", "pmos", [("MB6", "pcm", "pcm", "ycas"), ("MRL", "vref", "vref", "VDD")], dummies=False),
    Part("replica", "pmos", [("MB4", "VCMI", "VCMI", "srep")], body="srep"),
]
BIAS_PORTS = ["VCMI", "IBIAS", "PH1", "vbp", "pcm", "ph1b", "vref", "srep", "ycas", "VDD", "VSS"]
BIAS_SPINES = ["VSS", "vbp", "VDD", "pcm", "VDD", "VCMI", "srep", "ycas", "vref", "IBIAS", "VSS", "PH1", "VSS", "ph1b",
               "VSS"]

# The devices across Rz stand beside it, one block for both sides.
NULLING = Part("nulling", "nmos", [("MZP", "zp", "VDD", "VOUTP"), ("MZN", "zn", "VDD", "VOUTN")], dummies=False)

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
    "cc": ({"CCP": ("o1p", "zp"), "CCN": ("o1n", "zn")}, 8),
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
# From the upper row down. The first-stage outputs and the outputs stand in the middle, where the risers
# from both rows are shortest, each output beside its own sense net and each first-stage output between
# VSS shields. The CMFB nets run most of the channel's width, and each stands between VSS shields, because
# side by side they coupled about 45 fF from one switched plate to the next, and with cmfb beside rpa
# the transient settled the output common mode 140 mV high. The inputs stand between VDD shields at the
# bottom, far from the first-stage outputs, and the clocks between rails, away from the bias gates.
TRACKS = ["zp", "VSS", "zn", "srep", "ycas", "IBIAS", "VCMI", "VDD", "vbp", "pcm", "VSS", "VOUTP", "SENSEP", "VSS",
          "o1p", "VSS", "o1n", "VSS", "VOUTN", "SENSEN", "VSS", "vref", "VSS", "vrefd", "VSS", "cmfb", "VSS", "rpa",
          "VSS", "rpb", "VSS", "rna", "VSS", "rnb", "VSS", "PH1", "VSS", "ph1b", "VSS", "VCM", "xp", "VSS", "xn", "VSS", "yp", "VDD", "yn", "VDD", "VINP", "VDD",
          "VINN", "VDD"]
MATCHED = [("VINP", "VINN"), ("zp", "zn"), ("VOUTP", "VOUTN"), ("SENSEP", "SENSEN"), ("rpa", "rna"), ("rpb", "rnb"),
           ("o1p", "o1n"), ("xp", "xn"), ("yp", "yn")]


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


def joined(ports, side):
    return {port: NEGATIVE.get(port, port) if side == "N" else port for port in ports}


def ota(cell="mdac_ota"):
    half = stack(f"{cell}_half", [(spec.name, *drawn(cell, spec)) for spec in HALF], HALF_PORTS, spines=HALF_SPINES)
    centre = stack(f"{cell}_centre", [(spec.name, *drawn(cell, spec)) for spec in CENTRE], CENTRE_PORTS,
                   spines=CENTRE_SPINES)
    bias = stack(f"{cell}_bias", [(spec.name, *drawn(cell, spec)) for spec in BIAS], BIAS_PORTS, spines=BIAS_SPINES)

    # CMFB SWITCHES
    # One transmission gate cell serves every CMFB switch.
    n_w, n_l = (nm(value) for value in OTA["CMFB_SWITCH_N"][:2])
    p_w, p_l = (nm(value) for value in OTA["CMFB_SWITCH_P"][:2])
    if n_l != p_l:
        raise AssertionError("the CMFB switches need one length for both devices")
    fingers = (OTA["CMFB_SWITCH_N"][2], OTA["CMFB_SWITCH_P"][2])
    gate = switch(f"{cell}_tgate", "tgate", (n_w, p_w), n_l, fingers, dummies=False)
    left_gate = mirrored(f"{cell}_tgate_left", gate)
    switches = {side: [(f"{nmos[:2].lower()}{side.lower()}", gate if side == "N" else left_gate,
                        {"A": a, "B": b, "GN": gn, "GP": gp, "VDD": "VDD", "VSS": "VSS"})
                       for nmos, _, a, b, gn, gp in entries] for side, entries in SWITCHES.items()}

    arrays = {}
    for name, (groups, units) in CAPACITORS.items():
        sides = {group.lower(): unit_side(group, units) for group in groups}
        tops = {group.lower(): top for group, (top, _) in groups.items()}
        primitive = caparray(f"{cell}_{name}", {group: units for group in sides}, sides, tops)
        connections = {top: top for top, _ in groups.values()}
        connections.update({group: bottom for group, (_, bottom) in groups.items()})
        connections["VSS"] = "VSS"
        arrays[name] = (name, primitive, connections)

    resistors = {}
    for name, (groups, segments) in RESISTORS.items():
        lengths = {segment_length(group, segments) for group in groups}
        widths = {nm(OTA[group][0]) for group in groups}
        if len(lengths) != 1 or len(widths) != 1:
            raise AssertionError(f"{name} needs one segment size for {list(groups)}")
        primitive = resistor(f"{cell}_{name}", {group.lower(): segments for group in groups}, widths.pop(),
                             lengths.pop())
        connections = {"VSS": "VSS"}
        for group, ends in groups.items():
            connections.update({f"{group}1": ends[0], f"{group}2": ends[1]})
        resistors[name] = (name, primitive, connections)

    # FLOORPLAN
    # Under the channel, the two halves stand mirrored about the first stage's shared devices, with their
    # spines towards the axis, and the CMFB switches of each side stand outside its half. Above the channel
    # the compensation capacitors, the resistors and the devices across them stand over the axis, the CMFB
    # capacitors and the bias beside them.
    left_half = mirrored(f"{cell}_half_left", half)
    below = [*switches["P"][::-1], ("halfp", left_half, joined(HALF_PORTS, "P")),
             ("centre", centre, joined(CENTRE_PORTS, "P")), ("halfn", half, joined(HALF_PORTS, "N")), *switches["N"]]
    above = [arrays["cs"], resistors["rz"], (NULLING.name, *drawn(cell, NULLING)), arrays["cc"],
             ("bias", bias, joined(BIAS_PORTS, "P")), arrays["cr"], resistors["rref"], resistors["rrep"],
             resistors["rcas"]]
    return compose(cell, above, PORTS, tracks=TRACKS, matched=MATCHED, below=below)


CELLS = {"mdac_ota": ota}
