import re
from dataclasses import dataclass

from . import names, tech
from .draw import Drawing
from .errors import ParameterError
from .guardring import draw_ring
from .mos import interleave

# RPPD RULES
MIN_W = 500  # Rppd.a, the kit's smallest rppd width
MIN_L = 500  # Rppd.e, the kit's smallest rppd length
PSD_OVER_POLY = 180  # Rppd.b
SAL_OVER_POLY = 200  # Sal.c
SAL_TO_CONT = 200  # Rppd.c asks exactly this
HEAD = 430  # GatPoly beyond the body: SalBlock to contact, contact, poly over contact
IMPLANT_HEAD = 610  # pSD and EXTBlock beyond the body, as the kit's PCell draws them
POLY_OVER_CONT = 70  # Cnt.d
CONT_PITCH = tech.CONT_SIZE + tech.CONT_SPACE

# ARRAY
SPACE = 500  # poly to poly; a body stays 0.4 um from its neighbour's head (Sal.c + Sal.d)
STUB_WIDTH = 260
TRACK_WIDTH = 700  # two vias across, to keep a port's own wiring to a few ohms
TRACK_PITCH = 1000
TRACK_OFFSET = 700  # pad edge to the first track centre
RISER_WIDTH = 1000
RISER_PITCH = 1500
VIA_OFFSET = (tech.VIA_SIZE + tech.VIA_SPACE) // 2  # centre of a via pair to each via
RISER_OFFSET = 1000  # last segment's implant to the first riser centre
MARGIN = 1000  # every drawn shape to the inner edge of the ring
PIN_GAP = 500  # ring to the port pins below it
PIN_LENGTH = 1000
VIA_END = tech.VIA_SIZE // 2 + tech.MN_OVER_VIA_END
DUMMY_NET = "VSS"
CONNECTIONS = ("series", "parallel")
PATTERNS = ("abba",)
MODEL = "rppd"


@dataclass
class Segment:
    group: str  # None for a dummy
    index: int  # place in its group, from the left
    x: int  # left edge of the body
    top: str  # nets of the two heads
    bottom: str


def check_size(parameter, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(parameter, f"{value!r} is not a whole number of nanometres")
    if value < least:
        raise ParameterError(parameter, f"{value} nm is under the kit's minimum rppd {parameter} of {least} nm")
    if not tech.on_grid(value):
        raise ParameterError(parameter, f"{value} nm is off the {tech.GRID} nm grid")


def check_groups(groups):
    if not isinstance(groups, dict) or not groups:
        raise ParameterError("groups", f"{groups!r} must name at least one group with its segment count")
    for name, count in groups.items():
        names.check(name, "groups", "group name")

        # A group's ports are its name in capitals with 1 and 2, and the dummies stand on VSS under the names
        # XRDUMMY_0, XRDUMMY_1 and so on, so a group can take neither name.
        if name.upper() == DUMMY_NET:
            raise ParameterError("groups", f"group name {name} is the dummy net {DUMMY_NET}")
        if re.fullmatch(r"dummy", name, re.IGNORECASE):
            raise ParameterError("groups", f"group name {name} is kept for the dummy segments")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ParameterError("groups", f"group {name} has {count!r} segments; a group needs at least one")
    names.check_distinct(list(groups), "groups", "group name")
    odd = [name for name, count in groups.items() if count % 2]
    if len(odd) > 1:
        raise ParameterError("groups", f"{', '.join(f'{n}={groups[n]}' for n in odd)} cannot all be centred in "
                                       "one mirrored row; at most one group may have an odd segment count")


def sequence(groups):
    """Groups along the row, mirror-symmetric so that every group has its centroid at the middle."""
    odd = [name for name, count in groups.items() if count % 2]
    half = interleave({name: count // 2 for name, count in groups.items() if count // 2})
    return half + odd + half[::-1]


def segments(groups, w, connection):
    """Dummies at both ends, then the groups in their sequence; a series group runs its segments left to right,
    turning at alternate heads."""
    order = sequence(groups)
    pitch = w + SPACE
    placed = {name: 0 for name in groups}
    row = [Segment(None, 0, 0, DUMMY_NET, DUMMY_NET)]
    for position, group in enumerate(order, start=1):
        index = placed[group]
        placed[group] += 1
        ends = [node(group, index, groups[group], connection), node(group, index + 1, groups[group], connection)]
        if connection == "parallel":
            top, bottom = f"{group.upper()}1", f"{group.upper()}2"
        elif index % 2 == 0:
            top, bottom = ends
        else:
            bottom, top = ends
        row.append(Segment(group, index, position * pitch, top, bottom))
    row.append(Segment(None, 1, (len(order) + 1) * pitch, DUMMY_NET, DUMMY_NET))
    return row


def node(group, index, count, connection):
    if index == 0:
        return f"{group.upper()}1"
    if index == count:
        return f"{group.upper()}2"
    return f"{group.upper()}_{index}"


def ports(groups):
    return [f"{group.upper()}{end}" for group in groups for end in (1, 2)] + [DUMMY_NET]


# DRAWING
def draw_head(drawing, x, w, y, down):
    """GatPoly head with its contacts and Metal1 pad, beyond the body edge at y; returns the pad's outer edge."""
    sign = -1 if down else 1
    drawing.box(tech.GATPOLY, x, y, x + w, y + sign * HEAD)
    inner = w - 2 * POLY_OVER_CONT
    count = max(1, (inner + tech.CONT_SPACE) // CONT_PITCH)
    first = x + POLY_OVER_CONT + tech.snap((inner - count * CONT_PITCH + tech.CONT_SPACE) / 2)
    near, far = y + sign * SAL_TO_CONT, y + sign * (SAL_TO_CONT + tech.CONT_SIZE)
    for index in range(count):
        left = first + index * CONT_PITCH
        drawing.box(tech.CONT, left, near, left + tech.CONT_SIZE, far)
    pad_near, pad_far = near - sign * POLY_OVER_CONT, far + sign * POLY_OVER_CONT
    inset = POLY_OVER_CONT - tech.M1_OVER_CONT_END
    drawing.box(tech.METAL1, x + inset, pad_near, x + w - inset, pad_far)
    return pad_far


def tracks(row, side):
    """Nets of one side's heads in the order of their first head from the left."""
    nets = [getattr(segment, side) for segment in row if segment.group is not None]
    return list(dict.fromkeys(nets))


def build(name, groups, w, l, connection="series", pattern="abba"):
    check_size("w", w, MIN_W)
    check_size("l", l, MIN_L)
    check_groups(groups)
    if connection not in CONNECTIONS:
        raise ParameterError("connection", f"unknown connection {connection!r}, expected one of "
                                           f"{', '.join(CONNECTIONS)}")
    if pattern not in PATTERNS:
        raise ParameterError("pattern", f"unknown pattern {pattern!r}, expected one of {', '.join(PATTERNS)}")
    row = segments(groups, w, connection)
    port_list = ports(groups)
    own = {}
    for segment in row:
        if segment.group is not None:
            own.setdefault(segment.group, set()).update((segment.top, segment.bottom))
    names.check_distinct([net for nets in own.values() for net in sorted(nets)] + [DUMMY_NET], "groups", "net")
    drawing = Drawing(name)
    left, right = row[0].x, row[-1].x + w

    # BODIES AND IMPLANTS
    # pSD, SalBlock and EXTBlock cover the row as one block, which keeps their edges off the gaps between
    # segments; the heads' EXTBlock matches their pSD as in the kit's PCell.
    for segment in row:
        body = drawing.box(tech.POLYRES, segment.x, 0, segment.x + w, l)
        drawing.mark(body, "resistor")
    drawing.box(tech.SALBLOCK, left - SAL_OVER_POLY, 0, right + SAL_OVER_POLY, l)
    drawing.box(tech.EXTBLOCK, left - SAL_OVER_POLY, 0, right + SAL_OVER_POLY, l)
    drawing.box(tech.PSD, left - PSD_OVER_POLY, -IMPLANT_HEAD, right + PSD_OVER_POLY, l + IMPLANT_HEAD)
    drawing.box(tech.EXTBLOCK, left - PSD_OVER_POLY, -IMPLANT_HEAD, right + PSD_OVER_POLY, 0)
    drawing.box(tech.EXTBLOCK, left - PSD_OVER_POLY, l, right + PSD_OVER_POLY, l + IMPLANT_HEAD)

    # HEADS
    for segment in row:
        bottom_pad = draw_head(drawing, segment.x, w, 0, True)
        top_pad = draw_head(drawing, segment.x, w, l, False)

    # TRACKS AND RISERS
    # Every net of a side has one Metal2 track, reached from each of its heads by a Metal1 stub. Each port
    # has a Metal3 riser right of the row, which drops below the ring to the port's pin.
    risers = {port: right + PSD_OVER_POLY + RISER_OFFSET + index * RISER_PITCH
              for index, port in enumerate(port_list[:-1])}
    levels = {}
    for side, pad, sign in (("bottom", bottom_pad, -1), ("top", top_pad, 1)):
        for index, net in enumerate(tracks(row, side)):
            y = pad + sign * (TRACK_OFFSET + index * TRACK_PITCH)
            levels[side, net] = y
            xs = [segment.x + w // 2 for segment in row if segment.group is not None and getattr(segment, side) == net]
            for x in xs:
                drawing.box(tech.METAL1, x - STUB_WIDTH // 2, pad - sign * tech.M1_WIDTH, x + STUB_WIDTH // 2,
                            y + sign * (VIA_OFFSET + VIA_END))
                for dy in (-VIA_OFFSET, VIA_OFFSET):
                    drawing.via(tech.VIA1, x, y + dy)
            reach = [x + dx for x in xs for dx in (-VIA_END, VIA_END)]
            if net in risers:
                for dx in (-VIA_OFFSET, VIA_OFFSET):
                    for dy in (-VIA_OFFSET, VIA_OFFSET):
                        drawing.via(tech.VIA2, risers[net] + dx, y + dy)
                reach += [risers[net] - VIA_OFFSET - VIA_END, risers[net] + VIA_OFFSET + VIA_END]
            drawing.box(tech.METAL2, min(reach), y - TRACK_WIDTH // 2, max(reach), y + TRACK_WIDTH // 2)

    # RING
    lowest = min(y for (side, _), y in levels.items() if side == "bottom")
    highest = max(y for (side, _), y in levels.items() if side == "top")
    box = (left - PSD_OVER_POLY - MARGIN, lowest - TRACK_WIDTH // 2 - MARGIN,
           max(risers.values()) + RISER_WIDTH // 2 + MARGIN, highest + TRACK_WIDTH // 2 + MARGIN)
    ring = draw_ring(drawing, "ptap", *box)
    drawing.pin("Metal1", DUMMY_NET, ring.left, ring.bottom, ring.right, box[1])

    # DUMMIES
    # Both heads of a dummy are strapped on Metal1 to the ring beside it.
    inset = POLY_OVER_CONT - tech.M1_OVER_CONT_END
    for segment, edge in ((row[0], box[0]), (row[-1], box[2])):
        for near, far in ((-SAL_TO_CONT + POLY_OVER_CONT, bottom_pad), (l + SAL_TO_CONT - POLY_OVER_CONT, top_pad)):
            drawing.box(tech.METAL1, edge, near, segment.x + w - inset if edge == box[0] else segment.x + inset, far)

    # PINS
    pin_top = ring.bottom - PIN_GAP
    for port, x in risers.items():
        side = "top" if ("top", port) in levels else "bottom"
        y = levels[side, port]
        drawing.box(tech.METAL3, x - RISER_WIDTH // 2, pin_top - PIN_LENGTH, x + RISER_WIDTH // 2,
                    y + VIA_OFFSET + VIA_END)
        drawing.pin("Metal3", port, x - RISER_WIDTH // 2, pin_top - PIN_LENGTH, x + RISER_WIDTH // 2, pin_top)
    return drawing, port_list, row


def netlist(name, port_list, row, w, l):
    size = f"w={w / 1000:g}u l={l / 1000:g}u m=1 b=0"
    lines = [f".subckt {name} {' '.join(port_list)}"]
    dummies = 0
    for segment in sorted(row, key=lambda s: (s.group is None, s.group or "", s.index)):
        if segment.group is None:
            lines.append(f"XRDUMMY_{dummies} {DUMMY_NET} {DUMMY_NET} {DUMMY_NET} {MODEL} {size}")
            dummies += 1
        else:
            lines.append(f"XR{segment.group.upper()}_{segment.index} {segment.top} {segment.bottom} {DUMMY_NET} "
                         f"{MODEL} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
