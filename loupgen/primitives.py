from . import blocks, caparray as array, compose as composition, names, resistor as rppd, rows, stack as stacking, tech
from .draw import Drawing
from .guardring import draw_ring
from .errors import ParameterError
from .mos import check_device, check_kit, symmetric, unit_columns, with_dummies
from .primitive import Primitive

RAILS = {"nmos": "VSS", "pmos": "VDD"}
PAIR_PATTERNS = ("abba", "cross")
TGATE_PORTS = ["A", "B", "GN", "GP", "VDD", "VSS"]


def check_count(parameter, value, least=2, step=2):
    if isinstance(value, bool) or not isinstance(value, int) or value < least or value % step:
        raise ParameterError(parameter, f"{value!r} cannot be drawn; it must be a whole number of at least {least}"
                                        + (f" and a multiple of {step}" if step > 1 else ""))


def mirror(name, kind, w, l, fingers, ratios=(1,), cascode=False, kit=tech.KIT):
    """1:k current mirror; fingers is the input device's finger count, and each output has ratio times as many."""
    names.check_cell(name)
    check_kit(kit)
    check_device(kind, w, l)
    check_count("fingers", fingers)
    if not ratios or any(not isinstance(r, int) or r < 1 for r in ratios):
        raise ParameterError("ratios", f"{ratios!r} must be one or more whole numbers of at least 1")
    rail = RAILS[kind]
    outputs = ["OUT"] if len(ratios) == 1 else [f"OUT{i + 1}" for i in range(len(ratios))]
    units = {"IN": fingers // 2}
    units.update({out: ratio * fingers // 2 for out, ratio in zip(outputs, ratios)})
    sequence = symmetric(units, "fingers")

    if not cascode:
        drains = {net: net for net in units}
        columns, devices = unit_columns(sequence, drains, rail)
        gates = ["IN"] * len(devices)
        block_rows = [rows.Row([with_dummies(columns, gates, devices, rail)])]
        device_list = [rows.Device(net, net, "IN", rail) for net in units]
        ports = ["IN", *outputs, rail]
        return Primitive.from_block(rows.Block(name, kind, w, l, block_rows, device_list, rail, ports, "mirror"))

    # CASCODE ROW
    # Each cascode unit stands on its own diffusion, because neighbouring units carry different nets at both ends.
    middle = {net: f"X{net}" for net in units}
    columns, devices = unit_columns(sequence, middle, rail)
    gates = ["IN"] * len(devices)
    bottom = rows.Row([with_dummies(columns, gates, devices, rail)])
    islands = []
    for index, net in enumerate(sequence):
        island_columns = [middle[net], net, middle[net]]
        island_gates = ["VB", "VB"]
        island_devices = [f"C{net}", f"C{net}"]
        if index == 0:
            island_columns = [middle[net]] + island_columns
            island_gates = [rail] + island_gates
            island_devices = ["dummy"] + island_devices
        if index == len(sequence) - 1:
            island_columns = island_columns + [middle[net]]
            island_gates = island_gates + [rail]
            island_devices = island_devices + ["dummy"]
        islands.append(rows.Segment(island_columns, island_gates, island_devices))
    top = rows.Row(islands, flipped=True)
    device_list = [rows.Device(net, middle[net], "IN", rail) for net in units]
    device_list += [rows.Device(f"C{net}", net, "VB", middle[net]) for net in units]
    ports = ["IN", *outputs, "VB", rail]
    return Primitive.from_block(rows.Block(name, kind, w, l, [bottom, top], device_list, rail, ports, "mirror"))


def diffpair(name, kind, w, l, fingers, pattern="abba", body=None, kit=tech.KIT):
    """Differential pair in common centroid; fingers is each half's count, body defaults to the rail."""
    names.check_cell(name)
    check_kit(kit)
    check_device(kind, w, l)
    if pattern not in PAIR_PATTERNS:
        raise ParameterError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PAIR_PATTERNS)}")
    check_count("fingers", fingers, least=4, step=4)
    body = body or RAILS[kind]
    if body not in (RAILS[kind], "S"):
        raise ParameterError("body", f"{body!r} must be the rail {RAILS[kind]} or the common source S")
    drains = {"A": "D1", "B": "D2"}
    units = fingers // 2
    if pattern == "abba":
        sequences = [symmetric({"A": units, "B": units}, "fingers")]
    else:
        sequences = [["A"] * (units // 2) + ["B"] * (units // 2), ["B"] * (units // 2) + ["A"] * (units // 2)]
    block_rows = []
    for index, sequence in enumerate(sequences):
        columns, devices = unit_columns(sequence, drains, "S")
        gates = ["G1" if d == "A" else "G2" for d in devices]
        block_rows.append(rows.Row([with_dummies(columns, gates, devices, body)], flipped=index == 1))
    device_list = [rows.Device("A", "D1", "G1", "S"), rows.Device("B", "D2", "G2", "S")]
    ports = ["G1", "G2", "D1", "D2", "S"] + ([body] if body != "S" else [])

    # Each half's drain and gate tracks and straps stand between two shields, so both halves carry the same
    # wiring capacitance; a dynamic latch turns a few femtofarads of difference into millivolts of offset.
    drains = ["S", "D1", "S", "D2", "S"]
    gates = [body, "G1", body, "G2", body]
    order = {"columns": drains, "gates": gates, "straps": drains + (gates if body != "S" else gates[1:])}
    return Primitive.from_block(rows.Block(name, kind, w, l, block_rows, device_list, body, ports, "diffpair",
                                           order))


def block(name, kind, w, l, devices, kit=tech.KIT, order=None, dummies=True, body=None):
    """Unmatched devices of one kind and size; devices holds (name, drain, gate, source, fingers) tuples, and
    each device stands on its own diffusion, between two tied-off dummies unless dummies is False. order may
    give the column tracks, the gate tracks and the straps, each a list of nets nearest the diffusion or the
    ring first, in which a repeated net is a shield; every track then runs the whole row. body defaults to
    the rail; a PMOS block may instead tie its own NWell to one of its nets."""
    names.check_cell(name)
    check_kit(kit)
    check_device(kind, w, l)
    blocks.check_devices(devices)
    if not isinstance(dummies, bool):
        raise ParameterError("dummies", f"{dummies!r} must be True or False")
    rail = RAILS[kind]
    body = rail if body is None else body
    if body != rail:
        # An NMOS body is the substrate, so a ptap ring on any other net would short it to VSS.
        used = {net for device in devices for net in device[1:4]}
        if kind != "pmos" or body not in used:
            raise ParameterError("body", f"{body!r} must be the rail {rail}" + (
                " or a net of the block's devices, which has its own NWell" if kind == "pmos" else ""))
    ports = blocks.port_order(devices, body)
    names.check_distinct(ports, "devices", "net")
    return Primitive.from_block(blocks.layout(name, kind, w, l, devices, body, ports, dummies, order))


def switch(name, kind, w, l, fingers, dummies=True, kit=tech.KIT):
    """NMOS or PMOS switch between A (source) and B (drain) with gate G, built as a block of one device. Kind
    "tgate" is a transmission gate, an NMOS switch (gate GN) stacked under a PMOS switch (gate GP) with A and B
    in common, and w and fingers may then each be a pair (NMOS, PMOS)."""
    names.check_cell(name)
    check_kit(kit)
    if kind == "tgate":
        return transmission_gate(name, w, l, fingers, dummies)
    check_device(kind, w, l)
    check_count("fingers", fingers, least=1, step=1)
    if not isinstance(dummies, bool):
        raise ParameterError("dummies", f"{dummies!r} must be True or False")
    rail = RAILS[kind]
    devices = [("M", "B", "G", "A", fingers)]
    return Primitive.from_block(blocks.layout(name, kind, w, l, devices, rail, ["A", "B", "G", rail], dummies))


def one_or_pair(parameter, value, what):
    """A value for both devices of a transmission gate, or a pair (NMOS, PMOS), as a list of two."""
    if not isinstance(value, (list, tuple)):
        return [value, value]
    if len(value) != 2:
        raise ParameterError(parameter, f"{value!r} must be one {what} for both devices or a pair (NMOS, PMOS)")
    return list(value)


def transmission_gate(name, w, l, fingers, dummies):
    widths = one_or_pair("w", w, "finger width")
    for kind, width in zip(RAILS, widths):
        check_device(kind, width, l)
    counts = one_or_pair("fingers", fingers, "count")
    for count in counts:
        check_count("fingers", count, least=1, step=1)
    if not isinstance(dummies, bool):
        raise ParameterError("dummies", f"{dummies!r} must be True or False")
    nmos = switch(f"{name}_n", "nmos", widths[0], l, counts[0], dummies)
    pmos = switch(f"{name}_p", "pmos", widths[1], l, counts[1], dummies)
    parts = [
        ("N", nmos, {"A": "A", "B": "B", "G": "GN", "VSS": "VSS"}),
        ("P", pmos, {"A": "A", "B": "B", "G": "GP", "VDD": "VDD"}),
    ]
    return stack(name, parts, TGATE_PORTS)


def guardring(name, kind, box, width=None, net=None, kit=tech.KIT):
    """A closed tap ring on its own, inner edge at box = (x0, y0, x1, y1) in nm, strapped on Metal1."""
    names.check_cell(name)
    check_kit(kit)
    if len(box) != 4 or any(not isinstance(v, int) or not tech.on_grid(v) for v in box):
        raise ParameterError("box", f"{box!r} must be four whole numbers of nanometres on the {tech.GRID} nm grid")
    x0, y0, x1, y1 = box
    least = 2 * tech.M1_SPACE
    if x1 - x0 < least or y1 - y0 < least:
        raise ParameterError("box", f"{box!r} leaves less than {least} nm inside the ring")
    net = net or ("VSS" if kind == "ptap" else "VDD")
    names.check(net, "net", "net")
    drawing = Drawing(name)
    ring = draw_ring(drawing, kind, x0, y0, x1, y1, **({} if width is None else {"width": width}))
    drawing.pin("Metal1", net, ring.left, ring.bottom, ring.right, y0)
    netlist = f".subckt {name} {net}\n.ends {name}\n"
    return Primitive(name, [net], drawing, netlist)


def caparray(name, groups, unit, tops, kit=tech.KIT, lines="equal"):
    """Common-centroid cap_cmim array in a full ring of dummies; groups maps a group to its unit count, unit is
    the MIM side in nm (or a dict of one a group), tops maps a group to its top plate net, and lines "short"
    ends each bottom-plate line at its group's last unit instead of giving every line the column's length."""
    names.check_cell(name)
    check_kit(kit)
    drawing, ports, units = array.build(name, groups, unit, tops, lines)
    return Primitive(name, ports, drawing, array.netlist(name, ports, groups, tops, units))


def resistor(name, groups, w, l, connection="series", pattern="abba", kit=tech.KIT):
    """Matched rppd resistors in one row of segments w by l nm, with a dummy at each end and a ptap ring; groups
    maps a group to its segment count, connection joins a group's segments in series or in parallel, and the
    "abba" pattern mirrors the row so that every group has its centroid at the middle. A group's ports are its
    name in capitals with 1 and 2."""
    names.check_cell(name)
    check_kit(kit)
    drawing, ports, row = rppd.build(name, groups, w, l, connection, pattern)
    return Primitive(name, ports, drawing, rppd.netlist(name, ports, row, w, l))


def compose(name, parts, ports, kit=tech.KIT, tracks=None, matched=(), below=()):
    """Primitives side by side in one cell, wired below them on a Metal4 channel; parts lists (instance name,
    primitive, connections from its ports to nets of the cell), below may list a second row under the
    channel whose pins rise to it, tracks may order the channel and repeat a net as a shield, and matched
    lists groups of nets whose tracks span the same length."""
    return composition.compose(name, parts, ports, kit, tracks, matched, below)


def mirrored(name, part, about="vertical"):
    """The part mirrored about a vertical axis (left and right exchanged) or a horizontal one, as a cell of its
    own with the same ports, for the second half of a symmetric floorplan or a row under a channel."""
    return composition.mirrored(name, part, about)


def stack(name, parts, ports, kit=tech.KIT, spines=None, gap=stacking.PART_GAP):
    """MOS primitives one above another, the first at the bottom, with their nets joined on Metal3 spines left of
    them; parts lists (instance, primitive, connections) as for compose, only the ports get pins, and spines may
    order the spines from the parts outwards and repeat a net as a shield, and gap, under 2 um only where every
    well is on one net, parts the parts."""
    return stacking.stack(name, parts, ports, kit, spines, gap)
