import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import tech

FAMILIES = ("loupgen mirror", "loupgen diffpair", "loupgen caparray", "loupgen resistor")
LIMIT = 0.01  # centroid error allowed, as a fraction of the pitch
GDS_HEADER = bytes([0, 6, 0, 2])  # HEADER record that opens every GDS stream

LAYERS = {
    "activ": tech.ACTIV, "gatpoly": tech.GATPOLY, "cont": tech.CONT, "psd": tech.PSD, "nwell": tech.NWELL,
    "metal1": tech.METAL1, "via1": tech.VIA1, "metal2": tech.METAL2, "via2": tech.VIA2, "metal3": tech.METAL3,
    "via3": tech.VIA3, "metal4": tech.METAL4, "via4": tech.VIA4, "metal5": tech.METAL5,
    "topvia1": tech.TOPVIA1, "topmetal1": tech.TOPMETAL1, "mim": tech.MIM, "vmim": tech.VMIM,
    "polyres": tech.POLYRES,
}
STACK = ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5")


class Unjudged(Exception):
    """An input the check cannot judge, which fails the check."""


@dataclass
class Finding:
    cell: str
    rule: str
    message: str
    x: float  # um
    y: float

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.message} at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Gate:
    kind: str  # NMOS or PMOS
    shape: kdb.Region
    x: float  # centre, database units
    y: float
    area: float
    net: int  # cluster of the gate net
    dummy: bool  # source and drain on one net


class Boxed:
    """A shape judged by its box: a capacitor unit or a resistor segment."""

    @property
    def x(self):
        return (self.box.left + self.box.right) / 2

    @property
    def y(self):
        return (self.box.bottom + self.box.top) / 2

    @property
    def area(self):
        return self.box.area()


@dataclass
class Unit(Boxed):
    box: kdb.Box
    top: int  # net clusters
    bottom: int

    @property
    def active(self):
        return self.top != self.bottom


# INPUT
def read(path):
    if not path.is_file():
        raise Unjudged("no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise Unjudged("not a GDS stream, it does not open with a HEADER record")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unjudged(f"cannot read the layout: {error}") from None
    return layout


def marked_cells(layout):
    """Cells holding a shape with a loupgen marker of their own, with the family named."""
    primitives = []
    for cell in layout.each_cell():
        families = set()
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each(kdb.Shapes.SAllWithProperties):
                value = shape.property(tech.MARK)
                if value is None:
                    continue
                if value not in FAMILIES:
                    raise Unjudged(f"cell {cell.name} carries the unknown marker {value!r}, "
                                   f"expected one of {', '.join(FAMILIES)}")
                families.add(value)
        if len(families) > 1:
            raise Unjudged(f"cell {cell.name} carries markers of more than one primitive: {', '.join(sorted(families))}")
        if families:
            primitives.append((cell, families.pop().split()[1]))
    return primitives


# EXTRACTION
def extract(layout, cell):
    """Flat nets and MOS devices of a cell and its subcells, in the kit's own LVS view of MIM."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    regions["gate"] = regions["activ"] & regions["gatpoly"]
    regions["pgate"] = regions["gate"] & regions["nwell"] & regions["psd"]
    regions["ngate"] = regions["gate"] - regions["pgate"]
    regions["sd"] = regions["activ"] - regions["gatpoly"]
    regions["substrate"] = kdb.Region()
    regions["mim_via"] = (regions["vmim"] + regions["topvia1"]) & regions["mim"]
    regions["topvia"] = regions["topvia1"] - regions["mim"]

    l2n = kdb.LayoutToNetlist(cell.name, layout.dbu)
    for name, region in regions.items():
        l2n.register(region, name)

    # The NMOS bulk is left empty because the substrate net is not judged.
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": regions["sd"], "G": regions["pgate"], "P": regions["gatpoly"], "W": regions["nwell"]})
    l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor("NMOS"),
                        {"SD": regions["sd"], "G": regions["ngate"], "P": regions["gatpoly"], "W": regions["substrate"]})

    # CONNECTIVITY
    for name in ("sd", "gatpoly", "nwell", "substrate", "topvia", "topmetal1", "mim", "mim_via") + STACK:
        l2n.connect(regions[name])
    for lower, upper in [("pgate", "gatpoly"), ("ngate", "gatpoly"), ("sd", "cont"), ("gatpoly", "cont"),
                         *zip(STACK, STACK[1:]), ("metal5", "topvia"), ("topvia", "topmetal1"),
                         ("mim", "mim_via"), ("mim_via", "topmetal1")]:
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def mos_gates(l2n, cell_name, regions):
    circuit = l2n.netlist().circuit_by_name(cell_name)
    gates = []
    for device in circuit.each_device() if circuit else []:
        device_class = device.device_class()
        terminal = device_class.terminal_id("G")
        gate_net = device.net_for_terminal(terminal)
        shape = kdb.Region()
        for reference in gate_net.each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == terminal:
                for region in l2n.shapes_of_terminal(reference).values():
                    shape += region
        shape &= regions["gate"]
        if shape.is_empty():
            raise Unjudged(f"cell {cell_name}: the gate of device {device.expanded_name()} has no shape")
        box = shape.bbox()
        source = device.net_for_terminal(device_class.terminal_id("S"))
        drain = device.net_for_terminal(device_class.terminal_id("D"))
        gates.append(Gate(device_class.name, shape, (box.left + box.right) / 2, (box.bottom + box.top) / 2,
                          shape.area(), gate_net.cluster_id, source.cluster_id == drain.cluster_id))
    return gates


# GEOMETRY
def pitch(points, axis, tolerance):
    """Most common distance between neighbouring points along lines in the axis direction, or None."""
    across = 1 - axis
    lines = []
    for point in sorted(points, key=lambda p: (p[across], p[axis])):
        if lines and point[across] - lines[-1][0][across] <= tolerance:
            lines[-1].append(point)
        else:
            lines.append([point])
    distances = Counter()
    for line in lines:
        line.sort(key=lambda p: p[axis])
        for first, second in zip(line, line[1:]):
            if second[axis] - first[axis] > tolerance:
                distances[round(second[axis] - first[axis])] += 1
    if not distances:
        return None
    return max(distances, key=lambda distance: (distances[distance], -distance))


def centroid(items):
    area = sum(item.area for item in items)
    return (sum(item.x * item.area for item in items) / area, sum(item.y * item.area for item in items) / area)


def ring_holes(taps):
    holes = []
    for polygon in taps.merged().each():
        for index in range(polygon.holes()):
            holes.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index)))))
    return holes


# MOS RULES
def judge_mos(name, family, l2n, regions, dbu):
    gates = mos_gates(l2n, name, regions)
    if not gates:
        raise Unjudged(f"cell {name} is marked as a {family} but no MOS device could be extracted from it")
    findings = guard_rings(name, gates, regions, dbu)
    figures = []
    if family == "diffpair":
        pair_findings, figure = pair_centroid(name, gates, dbu)
        findings += pair_findings
        figures += [figure] if figure else []
    return findings, figures


def guard_rings(name, gates, regions, dbu):
    taps = regions["activ"].merged().not_interacting(regions["gate"])
    holes = {
        "ptap": ring_holes((taps & regions["psd"]) - regions["nwell"]),
        "ntap": ring_holes((taps & regions["nwell"]) - regions["psd"]),
    }
    findings = []
    for gate in gates:
        wanted, other = ("ntap", "ptap") if gate.kind == "PMOS" else ("ptap", "ntap")
        if any((gate.shape - hole).is_empty() for hole in holes[wanted]):
            continue
        message = f"{gate.kind} gate is not inside a closed {wanted} ring"
        if any((gate.shape - hole).is_empty() for hole in holes[other]):
            message += f", only inside a {other} ring"
        findings.append(Finding(name, "guard ring", message, gate.x * dbu, gate.y * dbu))
    return findings


def pair_centroid(name, gates, dbu):
    tolerance = tech.GRID * tech.DBU / dbu
    finger_pitch = pitch([(gate.x, gate.y) for gate in gates], 0, tolerance)
    if finger_pitch is None:
        raise Unjudged(f"cell {name}: no row holds two gates, so the finger pitch cannot be found")
    halves = {}
    for gate in gates:
        if not gate.dummy:
            halves.setdefault(gate.net, []).append(gate)
    if len(halves) != 2:
        x, y = centroid(gates)
        return [Finding(name, "pair centroid", f"the active devices have {len(halves)} gate nets, "
                                               "so the pair does not split into exactly two halves",
                        x * dbu, y * dbu)], None

    first, second = sorted(halves.values(), key=lambda half: min((gate.y, gate.x) for gate in half))
    (x1, y1), (x2, y2) = centroid(first), centroid(second)
    offset = math.hypot(x1 - x2, y1 - y2)
    share = offset / finger_pitch
    names = f"halves from {start(first, dbu)} and {start(second, dbu)} um"
    figure = (f"{name}: worst pair centroid offset is {100 * share:.2f}% of the {finger_pitch * dbu:.3f} um "
              f"finger pitch, {names}")
    findings = []
    if share > LIMIT:
        findings.append(Finding(name, "pair centroid", f"centroids of the {names} are {offset * dbu * 1000:.1f} nm "
                                                       f"apart, {100 * share:.2f}% of the finger pitch",
                                (x1 + x2) / 2 * dbu, (y1 + y2) / 2 * dbu))
    return findings, figure


def start(items, dbu):
    """Centre of the lowest, then leftmost item, as a name for its group."""
    first = min(items, key=lambda item: (item.y, item.x))
    return f"({first.x * dbu:.3f}, {first.y * dbu:.3f})"


# ARRAY RULES
def array_units(name, l2n, regions, dbu):
    units = []
    for polygon in regions["mim"].merged().each():
        box = polygon.bbox()
        where = f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"
        if not polygon.is_box():
            raise Unjudged(f"cell {name}: the MIM shape at {where} is not a rectangle")
        top = l2n.probe_net(regions["mim"], box.center())
        bottom = l2n.probe_net(regions["metal5"], box.center())
        if top is None:
            raise Unjudged(f"cell {name}: no net found on the MIM unit at {where}")
        if bottom is None:
            raise Unjudged(f"cell {name}: the MIM unit at {where} has no Metal5 bottom plate under its centre")
        units.append(Unit(box, top.cluster_id, bottom.cluster_id))
    return units


def judge_array(name, l2n, regions, dbu):
    units = array_units(name, l2n, regions, dbu)
    active = [unit for unit in units if unit.active]
    if not active:
        raise Unjudged(f"cell {name} is marked as a caparray but has no active unit")
    tolerance = tech.GRID * tech.DBU / dbu
    centres = [(unit.x, unit.y) for unit in units]
    pitches = (pitch(centres, 0, tolerance), pitch(centres, 1, tolerance))
    if None in pitches:
        raise Unjudged(f"cell {name}: the units do not stand in rows and columns of two or more, "
                       "so the array pitch cannot be found")
    findings, figures = array_centroid(name, active, pitches, dbu)
    return dummies(name, units, active, pitches, tolerance, dbu) + findings, figures


def dummies(name, units, active, pitches, tolerance, dbu):
    pitch_x, pitch_y = pitches
    sides = {"left": (-pitch_x, 0), "right": (pitch_x, 0), "below": (0, -pitch_y), "above": (0, pitch_y)}

    # Units are looked up by their centre on a grid of the tolerance, so the check grows with the unit count
    # and not with its square.
    step = max(tolerance, 1)
    places = {}
    for other in units:
        places.setdefault((round(other.x / step), round(other.y / step)), []).append(other)

    def near(x, y):
        column, row = round(x / step), round(y / step)
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                yield from places.get((column + dx, row + dy), [])

    findings = []
    for unit in active:
        missing = []
        for side, (dx, dy) in sides.items():
            if not any(other.box.width() == unit.box.width() and other.box.height() == unit.box.height()
                       and abs(other.x - unit.x - dx) <= tolerance and abs(other.y - unit.y - dy) <= tolerance
                       for other in near(unit.x + dx, unit.y + dy)):
                missing.append(side)
        if missing:
            findings.append(Finding(name, "dummy", f"active unit has no unit of its size one pitch "
                                                   f"{', '.join(missing)}", unit.x * dbu, unit.y * dbu))
    return findings


def array_centroid(name, active, pitches, dbu):
    groups = {}
    for unit in active:
        groups.setdefault((unit.top, unit.bottom), []).append(unit)
    centre = centroid(active)
    findings = []
    worst = None
    for units in sorted(groups.values(), key=lambda group: min((unit.y, unit.x) for unit in group)):
        x, y = centroid(units)
        errors = [abs(x - centre[0]) / pitches[0], abs(y - centre[1]) / pitches[1]]
        share = max(errors)
        axis = "xy"[errors.index(share)]
        group = f"group of {len(units)} units from {start(units, dbu)} um"
        if worst is None or share > worst[0]:
            worst = (share, axis, group)
        if share > LIMIT:
            findings.append(Finding(name, "array centroid",
                                    f"{group} is off the array centroid by {100 * errors[0]:.2f}% of the pitch in x "
                                    f"and {100 * errors[1]:.2f}% in y", x * dbu, y * dbu))
    share, axis, group = worst
    figure = f"{name}: worst array centroid error is {100 * share:.2f}% of the pitch in {axis}, {group}"
    return findings, [figure]


# RESISTOR RULES
@dataclass
class Body(Boxed):
    box: kdb.Box
    ends: tuple  # net clusters of the two heads

    @property
    def active(self):
        return self.ends[0] != self.ends[1]


def resistor_bodies(name, l2n, regions, dbu):
    """Every PolyRes body with the nets of the GatPoly heads at its two ends, along its longer side."""
    bodies = []
    step = max(1, round(tech.GRID * tech.DBU / dbu))
    for polygon in regions["polyres"].merged().each():
        box = polygon.bbox()
        where = f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"
        if not polygon.is_box():
            raise Unjudged(f"cell {name}: the resistor body at {where} is not a rectangle")
        centre = box.center()
        if box.height() >= box.width():
            points = [kdb.Point(centre.x, box.bottom - step), kdb.Point(centre.x, box.top + step)]
        else:
            points = [kdb.Point(box.left - step, centre.y), kdb.Point(box.right + step, centre.y)]
        # probe_net can answer with a net of another layer where no GatPoly is, so the head is looked for first.
        heads = [not (regions["gatpoly"] & kdb.Region(kdb.Box(point, point).enlarged(1, 1))).is_empty()
                 for point in points]
        nets = [l2n.probe_net(regions["gatpoly"], point) if head else None for point, head in zip(points, heads)]
        if None in nets:
            raise Unjudged(f"cell {name}: the resistor body at {where} has no poly head at both ends")
        bodies.append(Body(box, tuple(net.cluster_id for net in nets)))
    return bodies


def resistor_groups(active):
    """Active bodies joined through the nets of their heads, so a group is one resistor of series or parallel
    segments."""
    parent = list(range(len(active)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    first = {}
    for index, body in enumerate(active):
        for net in body.ends:
            if net in first:
                parent[root(index)] = root(first[net])
            else:
                first[net] = index
    groups = {}
    for index, body in enumerate(active):
        groups.setdefault(root(index), []).append(body)
    return sorted(groups.values(), key=lambda group: min((body.y, body.x) for body in group))


def judge_resistor(name, l2n, regions, dbu):
    bodies = resistor_bodies(name, l2n, regions, dbu)
    active = [body for body in bodies if body.active]
    if not active:
        raise Unjudged(f"cell {name} is marked as a resistor but has no segment between two nets")
    tolerance = tech.GRID * tech.DBU / dbu
    vertical = active[0].box.height() >= active[0].box.width()
    axis = 0 if vertical else 1
    segment_pitch = pitch([(body.x, body.y) for body in bodies], axis, tolerance)

    # DUMMIES
    findings = []
    for body in active:
        missing = []
        for side, sign in (("left" if vertical else "below", -1), ("right" if vertical else "above", 1)):
            if segment_pitch is None or not any(
                    other.box.width() == body.box.width() and other.box.height() == body.box.height()
                    and abs((other.x, other.y)[axis] - (body.x, body.y)[axis] - sign * segment_pitch) <= tolerance
                    and abs((other.x, other.y)[1 - axis] - (body.x, body.y)[1 - axis]) <= tolerance
                    for other in bodies):
                missing.append(side)
        if missing:
            findings.append(Finding(name, "dummy", f"active segment has no segment of its size one pitch "
                                                   f"{', '.join(missing)}", body.x * dbu, body.y * dbu))

    # GUARD RING
    taps = regions["activ"].merged().not_interacting(regions["gate"])
    for body in active:
        shape = kdb.Region(body.box)
        wanted = "ntap" if (shape - regions["nwell"]).is_empty() else "ptap"
        if wanted == "ptap":
            holes = ring_holes((taps & regions["psd"]) - regions["nwell"])
        else:
            holes = ring_holes((taps & regions["nwell"]) - regions["psd"])
        if not any((shape - hole).is_empty() for hole in holes):
            findings.append(Finding(name, "guard ring", f"resistor segment is not inside a closed {wanted} ring",
                                    body.x * dbu, body.y * dbu))

    # CENTROIDS
    groups = resistor_groups(active)
    if segment_pitch is None:
        findings.append(Finding(name, "resistor centroid", "the segments do not stand in a row of two or more, "
                                                           "so the groups cannot be interleaved",
                                active[0].x * dbu, active[0].y * dbu))
        return findings, []
    centre = centroid(active)
    worst = None
    for group in groups:
        x, y = centroid(group)
        share = math.hypot(x - centre[0], y - centre[1]) / segment_pitch
        label = f"group of {len(group)} segments from {start(group, dbu)} um"
        if worst is None or share > worst[0]:
            worst = (share, label)
        if share > LIMIT:
            findings.append(Finding(name, "resistor centroid", f"{label} is off the centroid of all segments by "
                                                               f"{100 * share:.2f}% of the segment pitch",
                                    x * dbu, y * dbu))
    share, label = worst
    figure = (f"{name}: worst resistor centroid error is {100 * share:.2f}% of the {segment_pitch * dbu:.3f} um "
              f"segment pitch, {label}")
    return findings, [figure]


# RUN
def check_file(path):
    """Number of groups judged, violations and worst figures of one GDS file."""
    layout = read(path)
    primitives = marked_cells(layout)
    if not primitives:
        raise Unjudged("no matched group, no cell carries a loupgen mirror, diffpair, caparray or resistor marker")
    findings, figures = [], []
    for cell, family in primitives:
        try:
            l2n, regions = extract(layout, cell)
        except RuntimeError as error:
            raise Unjudged(f"cell {cell.name} cannot be extracted: {error}") from None
        if family == "caparray":
            cell_findings, cell_figures = judge_array(cell.name, l2n, regions, layout.dbu)
        elif family == "resistor":
            cell_findings, cell_figures = judge_resistor(cell.name, l2n, regions, layout.dbu)
        else:
            cell_findings, cell_figures = judge_mos(cell.name, family, l2n, regions, layout.dbu)
        findings += cell_findings
        figures += cell_figures
    return len(primitives), findings, figures


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def run(paths):
    """Checks every file and prints one line a violation; returns the exit status."""
    groups = violations = unjudged = 0
    for path in paths:
        try:
            judged, findings, figures = check_file(Path(path))
        except Unjudged as error:
            print(f"loupgen check: {path}: {error}", file=sys.stderr)
            unjudged += 1
            continue
        groups += judged
        violations += len(findings)
        for line in [*map(str, findings), *figures]:
            print(line)

    summary = f"checked {count(len(paths), 'file')}, {count(groups, 'group')} judged, {count(violations, 'violation')}"
    if unjudged:
        summary += f", {count(unjudged, 'file')} not judged"
    print(summary)
    if unjudged or not groups:
        return 2
    return 1 if violations else 0
