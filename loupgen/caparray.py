import re
from dataclasses import dataclass

from . import names, tech
from .draw import Drawing
from .errors import ParameterError
from .mos import interleave

# MIM RULES
MIM_MIN = 1140  # MIM.a
MIM_MIN_AREA = 1_300_000  # MIM.f, nm2
MIM_MAX_AREA = 5_625_000_000  # MIM.g, nm2
MIM_OVER_VMIM = 600  # MIM.d asks 360; 600 keeps a dummy's TopVia1 1.17 um from every Vmim
VMIM_SIZE = 420  # TV1.a
VMIM_PITCH = 1260  # as the kit's cmim PCell spaces them
TM1_OVER_VIA = 420  # TV1.d
TM1_SPACE = 1640  # TM1.b
M5_OVER_MIM = 600  # MIM.c
M5_BAND = 1200  # Metal5 below and above a unit, wide enough for Via4 and TopVia1
VIA4_FROM_MIM = 850  # Magic's MIM.i asks 810
TOPVIA_FROM_MIM = 630
TOPVIA_SIZE = 420  # TV1.a

# ARRAY
GAP = 3000  # MIM to MIM; leaves 0.6 um between Metal5 plates (Mn.f) and 1.64 um between straps
LINE_WIDTH = 300
LINE_PITCH = 1000
BUS_WIDTH = 2000  # TopMetal1 buses
PLATE_BUS_WIDTH = 500  # Metal3 buses of the bottom plates
PLATE_BUS_PITCH = 1000
DUMMY_NET = "VSS"
SMALLEST = 2 * MIM_OVER_VMIM + VMIM_SIZE  # one Vmim with its enclosure

# PIN ACCESS
ACCESS_WIDTH = 2000  # TopMetal1 risers
STRIP_WIDTH = 300  # Metal5 strips of the top plates, narrow to keep their crossings of the plate buses small
STRIP_PAD = TOPVIA_SIZE + 2 * tech.M5_OVER_TOPVIA
ACCESS_DEPTH = 1750  # lowest plate bus centre to the array's bottom edge
PIN_LENGTH = 1000


@dataclass
class Unit:
    group: str  # None for a dummy
    side: int
    row: int
    column: int
    net: str = ""  # a dummy's net, both plates


def check_groups(groups, tops):
    if not isinstance(groups, dict) or not groups:
        raise ParameterError("groups", f"{groups!r} must name at least one group with its unit count")
    for name in groups:
        names.check(name, "groups", "group name")

        # A group's bottom plate port is its name in capitals, and the netlist names the dummy units XCDUMMY0,
        # XCDUMMY1 and so on, so a group can take neither VSS nor such a name.
        if name.upper() == DUMMY_NET:
            raise ParameterError("groups", f"group name {name} would put its bottom plate on the dummy net "
                                           f"{DUMMY_NET}")
        if re.fullmatch(r"dummy\d+", name, re.IGNORECASE):
            raise ParameterError("groups", f"group name {name} is kept for the dummy units")
    names.check_distinct(list(groups), "groups", "group name")
    for name, count in groups.items():
        if not isinstance(count, int) or count < 1:
            raise ParameterError("groups", f"group {name} has {count!r} units; a group needs at least one")
        if count % 2:
            raise ParameterError("groups", f"group {name} has {count} units, which two mirrored columns cannot place "
                                           "in common centroid; give every group an even count")
    if not isinstance(tops, dict) or set(tops) != set(groups):
        raise ParameterError("tops", f"{tops!r} must give the top plate net of every group in {list(groups)}")
    nets = list(dict.fromkeys(tops.values()))
    for net in nets:
        names.check(net, "tops", "top plate net")
    names.check_distinct(nets, "tops", "top plate net")
    taken = {name.upper(): f"the bottom plate port of group {name}" for name in groups}
    taken[DUMMY_NET] = "the dummy net"
    for net in nets:
        if net.upper() in taken:
            raise ParameterError("tops", f"top plate net {net} would short to {taken[net.upper()]}")
    if len(nets) > 2:
        raise ParameterError("tops", f"{nets} are more top plate nets than the two the pattern places")
    heights = {net: sum(groups[g] for g in groups if tops[g] == net) // 2 for net in nets}
    if len(set(heights.values())) > 1:
        raise ParameterError("groups", f"the top plates {heights} need columns of equal height; "
                                       "give each top plate the same number of units")
    return nets


def check_sides(groups, unit):
    sides = unit if isinstance(unit, dict) else {name: unit for name in groups}
    if set(sides) != set(groups):
        raise ParameterError("unit", f"{unit!r} must give a side for every group in {list(groups)}")
    for name, side in sides.items():
        if not isinstance(side, int):
            raise ParameterError("unit", f"{side!r} for group {name} is not a whole number of nanometres")
        if side < MIM_MIN or side * side < MIM_MIN_AREA:
            raise ParameterError("unit", f"{side} nm for group {name} is under the kit's minimum MIM "
                                         f"of {MIM_MIN} nm and {MIM_MIN_AREA / 1e6:g} um2")
        if side * side > MIM_MAX_AREA:
            raise ParameterError("unit", f"{side} nm for group {name} is over the kit's largest MIM of "
                                         f"{MIM_MAX_AREA / 1e6:g} um2")
        if side < SMALLEST:
            raise ParameterError("unit", f"{side} nm for group {name} is under the {SMALLEST} nm a unit with "
                                         "its Vmim needs")
        if not tech.on_grid(side):
            raise ParameterError("unit", f"{side} nm for group {name} is off the {tech.GRID} nm grid")
    return sides


def placement(groups, tops, nets, sides):
    """Units on a grid whose active columns are mirrored pairs, in a full ring of dummies."""
    # Each top plate net takes two columns, placed mirror-symmetric about the middle, and the right column
    # of a pair runs its sequence upside down; every group's centroid then falls on the array's centre.
    order = nets[:1] + nets[1:] * 2 + nets[:1] if len(nets) == 2 else nets * 2
    height = sum(groups[g] for g in groups if tops[g] == nets[0]) // 2
    columns = len(order)
    units = []
    sequences = {}
    for net in nets:
        sequences[net] = interleave({g: groups[g] // 2 for g in groups if tops[g] == net})
    seen = set()
    for index, net in enumerate(order):
        sequence = sequences[net] if net not in seen else sequences[net][::-1]
        seen.add(net)
        for row, group in enumerate(sequence):
            units.append(Unit(group, sides[group], row + 1, index + 1))

    # DUMMY RING
    # A dummy takes the size of the active unit beside it, so every active unit sees its own size around it.
    largest = max(sides.values())
    by_place = {(u.row, u.column): u for u in units}
    for row in range(height + 2):
        for column in range(columns + 2):
            if (row, column) in by_place:
                continue
            neighbour = by_place.get((min(max(row, 1), height), min(max(column, 1), columns)))
            inner = 1 <= row <= height or 1 <= column <= columns
            side = neighbour.side if inner and neighbour else largest
            net = order[column - 1] if 1 <= column <= columns else DUMMY_NET
            units.append(Unit(None, side, row, column, net))
    return order, height, units


def vmim_positions(side):
    count = max(1, (side - 2 * MIM_OVER_VMIM + VMIM_PITCH - VMIM_SIZE) // VMIM_PITCH)
    span = count * VMIM_PITCH - (VMIM_PITCH - VMIM_SIZE)
    first = -span // 2 + VMIM_SIZE // 2
    return [tech.snap(first + i * VMIM_PITCH) for i in range(count)], span


def draw_unit(drawing, x, y, side):
    half = side // 2
    mim = drawing.box(tech.MIM, x - half, y - half, x + half, y + half)
    drawing.mark(mim, "caparray")
    drawing.box(tech.METAL5, x - half - M5_OVER_MIM, y - half - M5_BAND, x + half + M5_OVER_MIM, y + half + M5_BAND)
    positions, _ = vmim_positions(side)
    for dx in positions:
        for dy in positions:
            drawing.box(tech.VMIM, x + dx - VMIM_SIZE // 2, y + dy - VMIM_SIZE // 2,
                        x + dx + VMIM_SIZE // 2, y + dy + VMIM_SIZE // 2)


def draw_topvias(drawing, x, y, strap_half):
    """TopVia1 from a strap onto the Metal5 band at height y, which shorts a dummy's plates; as many of three
    as the strap encloses."""
    half = TOPVIA_SIZE // 2
    for dx in (-VMIM_PITCH, 0, VMIM_PITCH):
        if abs(dx) + half + TM1_OVER_VIA <= strap_half:
            drawing.box(tech.TOPVIA1, x + dx - half, y - half, x + dx + half, y + half)


def build(name, groups, unit, tops, lines="equal"):
    """Draws the array; a group's bottom plate net is its name in capitals. lines is "equal" for bottom-plate
    lines of one length in every column, or "short" for lines that end at their group's last unit, which
    keeps them from under the other groups' plates."""
    if lines not in ("equal", "short"):
        raise ParameterError("lines", f"unknown line style {lines!r}, expected equal or short")
    nets = check_groups(groups, tops)
    sides = check_sides(groups, unit)
    order, height, units = placement(groups, tops, nets, sides)
    columns = len(order)
    pitch = max(sides.values()) + GAP
    largest = max(sides.values())
    drawing = Drawing(name)

    def centre(row, column):
        return column * pitch, row * pitch

    # UNITS
    for u in units:
        draw_unit(drawing, *centre(u.row, u.column), u.side)

    # STRAPS
    # Every column has one TopMetal1 strap over its units; the dummies at its ends join the strap's net
    # through TopVia1 on their outer Metal5 band, so each dummy is shorted.
    _, span = vmim_positions(largest)
    strap_half = max(span // 2 + TM1_OVER_VIA, tech.TM1_WIDTH // 2)
    bottom_edge = -largest // 2 - TOPVIA_FROM_MIM - TOPVIA_SIZE - TM1_OVER_VIA
    top_edge = (height + 1) * pitch + largest // 2 + TOPVIA_FROM_MIM + TOPVIA_SIZE + TM1_OVER_VIA
    up_bus = top_edge + TM1_SPACE
    down_bus = bottom_edge - BUS_WIDTH
    dummy_bus = down_bus - TM1_SPACE - BUS_WIDTH
    column_nets = [DUMMY_NET] + order + [DUMMY_NET]
    for column, net in enumerate(column_nets):
        x = column * pitch
        # Every active strap reaches down to the lower bus, so the lines of every group run under their own top plate
        # for the same length.
        low, high = down_bus, top_edge
        if net == DUMMY_NET:
            low = dummy_bus
        elif net == nets[0]:
            high = up_bus + BUS_WIDTH
        drawing.box(tech.TOPMETAL1, x - strap_half, low, x + strap_half, high)
        for u in units:
            if u.column != column or u.group is not None:
                continue
            _, y = centre(u.row, u.column)
            offset = u.side // 2 + TOPVIA_FROM_MIM + TOPVIA_SIZE // 2
            drawing_y = y + offset if u.row == height + 1 and net != DUMMY_NET else y - offset
            draw_topvias(drawing, x, drawing_y, strap_half)

    # TOP PLATE BUSES
    # The upper bus runs on past the right dummy column to a TopMetal1 riser clear of that column's strap.
    right_x = (columns + 1) * pitch + strap_half + TM1_SPACE + ACCESS_WIDTH // 2
    first_x = pitch - strap_half
    drawing.box(tech.TOPMETAL1, first_x, up_bus, right_x + ACCESS_WIDTH // 2, up_bus + BUS_WIDTH)
    via_y = down_bus + BUS_WIDTH // 2
    drawing.box(tech.TOPMETAL1, right_x - ACCESS_WIDTH // 2, via_y - BUS_WIDTH // 2, right_x + ACCESS_WIDTH // 2,
                up_bus + BUS_WIDTH)
    strips = {nets[0]: right_x}
    if len(nets) == 2:
        inner = [c + 1 for c, net in enumerate(order) if net == nets[1]]
        left, right = min(inner) * pitch - strap_half, max(inner) * pitch + strap_half
        drawing.box(tech.TOPMETAL1, left, down_bus, right, down_bus + BUS_WIDTH)
        strips[nets[1]] = tech.snap((columns + 1) * pitch / 2)
    left, right = -strap_half, (columns + 1) * pitch + strap_half
    drawing.box(tech.TOPMETAL1, left, dummy_bus, right, dummy_bus + BUS_WIDTH)

    # BOTTOM PLATE LINES
    # Each active column carries one Metal4 line a group under its units, mirrored in the partner column;
    # every line runs the same length, from the middle of the top row down to the lowest bus.
    group_names = list(groups)
    bus_y = {g: dummy_bus - PLATE_BUS_PITCH - i * PLATE_BUS_PITCH for i, g in enumerate(group_names)}
    line_bottom = min(bus_y.values()) - PLATE_BUS_WIDTH // 2 - LINE_PITCH // 2
    line_top = height * pitch
    seen = set()
    for index, net in enumerate(order):
        column = index + 1
        members = list(dict.fromkeys(u.group for u in units if u.column == column and u.group))
        members.sort(key=group_names.index)
        if net in seen:
            members.reverse()
        seen.add(net)
        for slot, group in enumerate(members):
            x = column * pitch + tech.snap((slot - (len(members) - 1) / 2) * LINE_PITCH)
            vias = [centre(u.row, u.column)[1] - u.side // 2 - VIA4_FROM_MIM - tech.VIA_SIZE // 2
                    for u in units if u.column == column and u.group == group]
            end = line_top if lines == "equal" else max(vias) + tech.VIA_SIZE // 2 + tech.MN_OVER_VIA_END
            drawing.box(tech.METAL4, x - LINE_WIDTH // 2, line_bottom, x + LINE_WIDTH // 2, end)
            for y in vias:
                drawing.via(tech.VIA4, x, y)
            drawing.via(tech.VIA3, x, bus_y[group])

    # PIN ACCESS
    # Every port drops to a pin at the bottom edge. A higher plate bus reaches further left than every bus
    # below it, so its Metal3 riser passes clear of them. Both top plates cross the plate buses on equal Metal5
    # strips (the lower one in the middle, under the dummy bus), so each top plate crosses every group alike.
    edge = min(bus_y.values()) - ACCESS_DEPTH
    half = PLATE_BUS_WIDTH // 2
    bus_right = right_x + 2 * PLATE_BUS_PITCH
    pins = {}
    for index, (group, y) in enumerate(bus_y.items()):
        x = -pitch // 2 - (len(bus_y) - 1 - index) * PLATE_BUS_PITCH
        drawing.box(tech.METAL3, x - half, y - half, bus_right, y + half)
        drawing.box(tech.METAL3, x - half, edge, x + half, y + half)
        pins[group.upper()] = ("Metal3", x - half, x + half)
    for net, x in strips.items():
        pad = STRIP_PAD // 2
        drawing.box(tech.TOPVIA1, x - TOPVIA_SIZE // 2, via_y - TOPVIA_SIZE // 2, x + TOPVIA_SIZE // 2,
                    via_y + TOPVIA_SIZE // 2)
        drawing.box(tech.METAL5, x - pad, via_y - pad, x + pad, via_y + pad)
        drawing.box(tech.METAL5, x - STRIP_WIDTH // 2, edge, x + STRIP_WIDTH // 2, via_y)
        pins[net] = ("Metal5", x - STRIP_WIDTH // 2, x + STRIP_WIDTH // 2)
    drawing.box(tech.TOPMETAL1, -ACCESS_WIDTH // 2, edge, ACCESS_WIDTH // 2, dummy_bus + BUS_WIDTH)
    pins[DUMMY_NET] = ("TopMetal1", -ACCESS_WIDTH // 2, ACCESS_WIDTH // 2)

    ports = nets + [g.upper() for g in group_names] + [DUMMY_NET]
    for net in ports:
        metal, left, right = pins[net]
        drawing.pin(metal, net, left, edge, right, edge + PIN_LENGTH)
    return drawing, ports, units


def netlist(name, ports, groups, tops, units):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for group in groups:
        side = next(u.side for u in units if u.group == group)
        lines.append(f"XC{group.upper()} {tops[group]} {group.upper()} cap_cmim w={side / 1000:g}u l={side / 1000:g}u "
                     f"m={groups[group]}")
    for index, u in enumerate(u for u in units if u.group is None):
        lines.append(f"XCDUMMY{index} {u.net} {u.net} cap_cmim w={u.side / 1000:g}u l={u.side / 1000:g}u m=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
