from dataclasses import dataclass

import klayout.db as kdb

from . import compose, names, tech
from .draw import Drawing
from .errors import ParameterError
from .mos import check_kit
from .primitive import Primitive

PART_GAP = 2000  # bounding box to bounding box; clears NWell of another net (NW.b1)
LEAST_GAP = 1000  # where every NWell is on one net, NWell to substrate tie (NW.f) with margin
SPINE_MARGIN = 600  # leftmost part edge to the first spine
PITCH = tech.MN_WIDTH + tech.MN_SPACE
VIA_END = tech.VIA_SIZE // 2 + tech.MN_OVER_VIA_END
SPINE_LEAST = 1000  # Mn.d
BAR_OFFSET = 1000  # lowest part edge to the first shield bar
OWN_METALS = ("Metal3",)  # the only layers above Metal2 that a stacked part may draw on
FREE_METALS = ("Metal4", "Metal5", "TopMetal1")


def stack(name, parts, ports, kit=tech.KIT, spines=None, gap=PART_GAP):
    """MOS primitives placed one above another, from the first part up, with every net joined on a Metal3
    spine left of the parts; only the ports leave the cell. parts lists (instance, primitive, connections)
    as for compose. spines orders the spines from the parts outwards, and a net named more than once there
    gets shield spines the height of the stack. gap parts the parts' boxes; under the default of 2 um it is
    only for parts whose wells are all on one net."""
    check_kit(kit)
    names.check_cell(name)
    compose.check_parts(name, parts)
    nets = compose.check_nets(parts, ports)
    order = compose.check_tracks(spines, nets, "spines", "stacked", "spine")
    if isinstance(gap, bool) or not isinstance(gap, int) or gap < LEAST_GAP or not tech.on_grid(gap):
        raise ParameterError("gap", f"{gap!r} must be a whole number of nanometres on the {tech.GRID} nm grid and "
                                    f"at least {LEAST_GAP}")
    for instance, part, _ in parts:
        check_part(instance, part)
    text = compose.netlist(name, parts, ports)

    drawing = Drawing(name)
    straps = place(drawing, parts, gap)
    join(drawing, straps, order, ports)
    return Primitive(name, list(ports), drawing, text)


@dataclass
class Strap:
    instance: str
    part: Primitive
    port: str
    net: str
    x: int  # stacked cell, nm
    bottom: int
    top: int
    shift: kdb.Vector  # part's own frame to the stacked cell
    box: kdb.Box  # the part's bounding box in the stacked cell

    @property
    def middle(self):
        return (self.bottom + self.top) // 2


# CHECKS
def check_part(instance, part):
    """A stacked part must leave Metal4 and above free for the jogs, and bring every port out on a Metal3 strap."""
    layout, cell = part.drawing.layout, part.drawing.cell
    for metal in FREE_METALS:
        index = layout.find_layer(*tech.METALS[metal])
        if index is not None and not cell.bbox_per_layer(index).empty():
            raise ParameterError("parts", f"part {instance} ({part.name}) draws on {metal}, which the stack keeps "
                                          "for its own wiring; stack takes MOS primitives only")
    for port in part.ports:
        if not any(pin.net == port and pin.metal in OWN_METALS for pin in part.drawing.pins):
            raise ParameterError("parts", f"part {instance} ({part.name}) has no Metal3 pin for its port {port}")


# FLOORPLAN
def place(drawing, parts, gap):
    """Places the parts bottom to top with their left edges at x = 0, and returns the Metal3 strap of every
    port of every part."""
    straps = []
    y = 0
    for instance, part, connections in parts:
        shift, box = compose.insert(drawing, instance, part, (0, y))
        placed = box.moved(shift)
        for port in part.ports:
            pin = min((pin for pin in part.drawing.pins if pin.net == port and pin.metal in OWN_METALS),
                      key=lambda pin: pin.box[1])
            x0, y0, x1, y1 = pin.box
            straps.append(Strap(instance, part, port, connections[port], (x0 + x1) // 2 + shift.x, y0 + shift.y,
                                y1 + shift.y, shift, placed))
        y = placed.top + gap
    return straps


def jog_heights(instance, straps, box):
    """One height a strap for the jogs of a part, at least a pitch apart and inside the part's box."""
    order = sorted(straps, key=lambda strap: strap.middle)
    low, high = box.bottom + VIA_END, box.top - VIA_END
    heights = []
    for strap in order:
        wanted = min(max(strap.middle, low), high)
        heights.append(max(wanted, heights[-1] + PITCH) if heights else wanted)
    for index in range(len(heights) - 1, -1, -1):
        ceiling = high if index == len(heights) - 1 else heights[index + 1] - PITCH
        heights[index] = min(heights[index], ceiling)
    if heights and heights[0] < low:
        raise ParameterError("parts", f"part {instance} is too short for the jogs of its {len(straps)} ports, "
                                      f"which need {(len(straps) - 1) * PITCH} nm")
    return [(strap, tech.snap(height)) for strap, height in zip(order, heights)]


def check_extension(strap, box):
    """The strap may grow along its own line only where no Metal3 of another net comes too close; box is the
    grown strap in the part's own frame."""
    part, port = strap.part, strap.port
    layout, cell = part.drawing.layout, part.drawing.cell
    metal = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*tech.METALS["Metal3"])))
    metal.merge()
    pins = kdb.Region()
    for pin in part.drawing.pins:
        if pin.net == port:
            pins.insert(kdb.Box(*pin.box))
    foreign = metal.not_interacting(pins)
    # Touching the enlarged box at its edge is exactly the spacing, which is allowed.
    reach = tech.MN_SPACE - 1
    if not foreign.interacting(kdb.Region(box.enlarged(reach, reach))).is_empty():
        raise ParameterError("parts", f"the strap of {strap.instance}.{port} cannot reach its jog without coming "
                                      "near Metal3 of another net")


# WIRING
def join(drawing, straps, order, ports):
    """Jogs from every strap to its net's first spine; later spines of a net are shields, joined below the
    parts by a Metal4 bar of their own."""
    half = tech.MN_WIDTH // 2
    left = min(strap.box.left for strap in straps)
    bottom = min(strap.box.bottom for strap in straps)
    top = max(strap.box.top for strap in straps)
    spine_x = {}
    shields = {}
    for index, net in enumerate(order):
        x = left - SPINE_MARGIN - index * PITCH
        if net in spine_x:
            shields.setdefault(net, []).append(x)
        else:
            spine_x[net] = x
    reach = {net: [] for net in spine_x}

    # JOGS
    # Each strap grows along its own line to its jog, which runs left on Metal4 to the net's spine.
    by_part = {}
    for strap in straps:
        by_part.setdefault(strap.instance, []).append(strap)
    for instance, group in by_part.items():
        for strap, y in jog_heights(instance, group, group[0].box):
            net, x = strap.net, strap.x
            if y - VIA_END < strap.bottom or y + VIA_END > strap.top:
                grown = kdb.Box(x - half, min(strap.bottom, y - VIA_END), x + half, max(strap.top, y + VIA_END))
                check_extension(strap, grown.moved(-strap.shift))
                drawing.box(tech.METAL3, grown.left, grown.bottom, grown.right, grown.top)
            drawing.via(tech.VIA3, x, y)
            drawing.via(tech.VIA3, spine_x[net], y)
            drawing.box(tech.METAL4, spine_x[net] - VIA_END, y - half, x + VIA_END, y + half)
            reach[net].append(y)

    # SHIELDS
    # A shield runs the height of the stack, so the spines beside it see the same neighbour all along.
    for index, (net, xs) in enumerate(shields.items()):
        bar = bottom - BAR_OFFSET - index * PITCH
        reach[net].append(bar)
        for x in xs:
            drawing.box(tech.METAL3, x - half, bar - VIA_END, x + half, top)
            drawing.via(tech.VIA3, x, bar)
        drawing.via(tech.VIA3, spine_x[net], bar)
        drawing.box(tech.METAL4, min(xs) - VIA_END, bar - half, spine_x[net] + VIA_END, bar + half)

    # SPINES
    for net, x in spine_x.items():
        low, high = min(reach[net]) - VIA_END, max(reach[net]) + VIA_END
        if high - low < SPINE_LEAST:
            middle = (high + low) // 2
            low, high = middle - SPINE_LEAST // 2, middle + SPINE_LEAST // 2
        drawing.box(tech.METAL3, x - half, low, x + half, high)
        if net in ports:
            drawing.pin("Metal3", net, x - half, low, x + half, high)
