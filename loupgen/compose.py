from collections import Counter
from dataclasses import dataclass

import klayout.db as kdb

from . import names, tech
from .draw import Drawing, Pin
from .errors import ParameterError
from .mos import check_kit
from .primitive import Primitive

PART_GAP = 3000  # bounding box to bounding box; clears NWell of another net (NW.b1) and TopMetal1 (TM1.b)
CHANNEL_GAP = 2000  # bottom edge of the parts to the first track
TRACK_PITCH = tech.MN_WIDTH + tech.MN_SPACE
TRACK_LEAST = 1000  # a track that only one riser reaches still meets Mn.d
PAD_LENGTH = 800  # Metal2 and Metal3 landing pads, Mn.d
SHIELD_OFFSET = 1000  # first shield strap, left of the first part
SHIELD_PITCH = 2 * TRACK_PITCH
AXES = {"vertical": kdb.Trans.M90, "horizontal": kdb.Trans.M0}

# RISER RULES
# layer: least riser width, space, wide space, width above which the wide space applies
RULES = {
    "Metal1": (tech.VIA_SIZE + 2 * tech.M1_OVER_VIA, tech.M1_SPACE, tech.M1_WIDE_SPACE, tech.M1_WIDE),
    "Metal2": (tech.MN_WIDTH, tech.MN_SPACE, tech.MN_WIDE_SPACE, tech.MN_WIDE),
    "Metal3": (tech.MN_WIDTH, tech.MN_SPACE, tech.MN_WIDE_SPACE, tech.MN_WIDE),
    "Metal5": (tech.MN_WIDTH, tech.MN_SPACE, tech.MN_WIDE_SPACE, tech.MN_WIDE),
    "TopMetal1": (tech.TM1_WIDTH, tech.TM1_SPACE, tech.TM1_SPACE, tech.TM1_WIDTH),
}
STEPS = {  # layer: via towards Metal4, layer above or below it
    "Metal1": (tech.VIA1, "Metal2"),
    "Metal2": (tech.VIA2, "Metal3"),
    "Metal3": (tech.VIA3, "Metal4"),
    "Metal5": (tech.VIA4, "Metal4"),
    "TopMetal1": (tech.TOPVIA1, "Metal5"),
}


@dataclass
class Riser:
    instance: str
    port: str
    net: str
    metal: str
    left: int  # composed cell, nm
    right: int
    end: int  # far end on the pin: its top for a part above the channel, its bottom for one below
    track: int  # centre of the track it steps onto
    up: bool = False  # from a part below the channel

    @property
    def centre(self):
        return tech.snap((self.left + self.right) / 2)

    def span(self):
        """Lowest and highest y of the riser on its own layer."""
        via = STEPS[self.metal][0]
        if self.up:
            return self.end, self.track + via_end(via)
        return self.track - via_end(via), self.end


def compose(name, parts, ports, kit=tech.KIT, tracks=None, matched=(), below=()):
    """Parts side by side above a Metal4 channel with one track a net; parts lists (instance, primitive,
    connections), and connections maps every port of the primitive to a net of the composed cell. below
    lists a second row of parts in the same form, placed under the channel and centred on the first, whose
    pins rise to it. tracks orders the channel from the upper parts down; a net named more than once there
    gets shield tracks. matched lists groups of nets whose tracks are drawn over the same span, such as the
    two halves of a differential net."""
    check_kit(kit)
    names.check_cell(name)
    check_parts(name, parts)
    if not isinstance(below, (list, tuple)):
        raise ParameterError("below", f"{below!r} must list (instance, primitive, connections) triples")
    if below:
        check_parts(name, list(parts) + list(below))
    everything = list(parts) + list(below)
    nets = check_nets(everything, ports)
    order = check_tracks(tracks, nets)
    groups = check_matched(matched, nets, order)
    text = netlist(name, everything, ports)

    drawing = Drawing(name)
    track_y = channel(order)
    risers = place(drawing, parts, below, track_y)
    check_crossings(risers)
    route(drawing, risers, ports, order, track_y, groups)
    return Primitive(name, list(ports), drawing, text)


def mirrored(name, part, about="vertical"):
    """A copy of the part mirrored about a vertical axis (left and right exchanged) or a horizontal one, with
    the same ports; its netlist wraps the part's own subcircuit."""
    names.check_cell(name)
    if not isinstance(part, Primitive):
        raise ParameterError("part", f"{part!r} is a {type(part).__name__}, not a loupgen Primitive")
    if part.name == name:
        raise ParameterError("name", f"the mirrored cell needs a name of its own, not the part's {name}")
    if about not in AXES:
        raise ParameterError("about", f"{about!r} must be one of {', '.join(AXES)}")
    if part.drawing.cell.bbox().empty():
        raise ParameterError("part", f"part {part.name} has no shapes")

    drawing = Drawing(name)
    source = copy_cell(drawing.layout, part.drawing.cell)
    transform = kdb.Trans(AXES[about])
    drawing.cell.insert(kdb.CellInstArray(source.cell_index(), transform))
    for pin in part.drawing.pins:
        box = transform * kdb.Box(*pin.box)
        drawing.pins.append(Pin(pin.net, pin.metal, (box.left, box.bottom, box.right, box.top)))
    text = part.netlist.rstrip("\n") + "\n"
    text += f".subckt {name} {' '.join(part.ports)}\nX{part.name} {' '.join(part.ports)} {part.name}\n.ends {name}\n"
    return Primitive(name, list(part.ports), drawing, text)


# CHECKS
def check_parts(name, parts):
    if not isinstance(parts, (list, tuple)) or not parts:
        raise ParameterError("parts", f"{parts!r} must list at least one (instance, primitive, connections)")
    seen = set()
    for entry in parts:
        if not isinstance(entry, (list, tuple)) or len(entry) != 3:
            raise ParameterError("parts", f"{entry!r} is not an (instance, primitive, connections) triple")
        instance, part, connections = entry
        names.check(instance, "parts", "instance name")
        if instance in seen:
            raise ParameterError("parts", f"instance name {instance} is used twice")
        seen.add(instance)
        if not isinstance(part, Primitive):
            raise ParameterError("parts", f"part {instance} is a {type(part).__name__}, not a loupgen Primitive")
        if part.name == name:
            raise ParameterError("parts", f"part {instance} has the composed cell's own name {name}")
        if not isinstance(connections, dict):
            raise ParameterError("connections", f"part {instance} needs a dict from its ports to nets, "
                                                f"not {connections!r}")
        unknown = [str(pin) for pin in connections if pin not in part.ports]
        if unknown:
            raise ParameterError("connections", f"part {instance} ({part.name}) has no pin {', '.join(unknown)}; "
                                                f"its pins are {' '.join(part.ports)}")
        missing = [port for port in part.ports if port not in connections]
        if missing:
            raise ParameterError("connections", f"part {instance} ({part.name}) leaves {', '.join(missing)} "
                                                "unconnected")
        for port, net in connections.items():
            names.check(net, "connections", f"net of {instance}.{port}")


def check_nets(parts, ports):
    """Nets in track order, ports first."""
    if not isinstance(ports, (list, tuple)) or not ports:
        raise ParameterError("ports", f"{ports!r} must list at least one port")
    repeated = [port for port, count in Counter(ports).items() if count > 1]
    if repeated:
        raise ParameterError("ports", f"{', '.join(map(str, repeated))} stands more than once")
    touches = Counter(net for _, _, connections in parts for net in connections.values())
    unconnected = [port for port in ports if port not in touches]
    if unconnected:
        raise ParameterError("ports", f"no part connects {', '.join(map(str, unconnected))}")
    floating = [net for net, count in touches.items() if count == 1 and net not in ports]
    if floating:
        raise ParameterError("connections", f"a net that touches a single pin and is no port would float: "
                                            f"{', '.join(floating)}")
    return list(ports) + [net for net in touches if net not in ports]


def check_tracks(tracks, nets, parameter="tracks", cell="composed", wire="track"):
    """The channel's tracks from the parts down (or a stack's spines), every net at least once."""
    if tracks is None:
        return list(nets)
    if not isinstance(tracks, (list, tuple)) or not all(isinstance(net, str) for net in tracks):
        raise ParameterError(parameter, f"{tracks!r} must be a list of nets")
    unknown = sorted(set(tracks) - set(nets))
    if unknown:
        raise ParameterError(parameter, f"{', '.join(unknown)} is no net of the {cell} cell")
    missing = [net for net in nets if net not in tracks]
    if missing:
        raise ParameterError(parameter, f"{', '.join(missing)} has no {wire}")
    return list(tracks)


def check_matched(matched, nets, order):
    """Each net's group of matched nets, itself included."""
    if not isinstance(matched, (list, tuple)):
        raise ParameterError("matched", f"{matched!r} must be a list of groups of nets")
    groups = {}
    for group in matched:
        if not isinstance(group, (list, tuple)) or len(group) < 2 or not all(isinstance(net, str) for net in group):
            raise ParameterError("matched", f"{group!r} must name two or more nets")
        for net in group:
            if net not in nets:
                raise ParameterError("matched", f"{net} is no net of the composed cell")
            if net in groups:
                raise ParameterError("matched", f"{net} stands in more than one matched group")
            if order.count(net) > 1:
                raise ParameterError("matched", f"{net} has shield tracks, which run the whole channel already")
            groups[net] = tuple(group)
    return groups


def blocked(part, pin, left, right, up=False):
    """Shapes of another net on the pin's layer that a riser from the pin to the part's bottom edge (top edge
    when up) would overlap or come closer to than the layer's spacing, in the part's own frame."""
    layout, cell = part.drawing.layout, part.drawing.cell
    index = layout.find_layer(*tech.METALS[pin.metal])
    metal = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    metal.merge()

    # Shapes touching the pin carry its net, even when the pin's net leaves them on another layer.
    foreign = metal.not_interacting(kdb.Region(kdb.Box(*pin.box)))
    _, space, wide_space, wide = RULES[pin.metal]
    bottom, top = (pin.box[1], cell.bbox().top) if up else (cell.bbox().bottom, pin.box[3])
    reach = wide_space if right - left > wide else space
    hits = foreign.overlapping(kdb.Region(kdb.Box(left - reach, bottom, right + reach, top)))
    broad = foreign.interacting(foreign.sized(-(wide // 2)))
    hits += broad.overlapping(kdb.Region(kdb.Box(left - wide_space, bottom, right + wide_space, top)))
    return hits.merged()


def check_crossings(risers):
    """Risers and landing pads of different nets on one layer must keep the layer's spacing where they run
    side by side."""
    spans = []
    for riser in risers:
        spans.append((riser.metal, riser.left, riser.right, *riser.span(), riser))
        metal = riser.metal
        while STEPS[metal][1] != "Metal4":
            metal = STEPS[metal][1]
            half = pad_width(metal) // 2
            length = pad_width(metal) if metal == "Metal5" else PAD_LENGTH
            spans.append((metal, riser.centre - half, riser.centre + half, riser.track - length // 2,
                          riser.track + length // 2, riser))
    for index, (metal, left, right, low, high, riser) in enumerate(spans):
        for other_metal, other_left, other_right, other_low, other_high, other in spans[index + 1:]:
            if other_metal != metal or other.net == riser.net:
                continue
            _, space, wide_space, wide = RULES[metal]
            reach = wide_space if max(right - left, other_right - other_left) > wide else space
            gap = max(other_left - right, left - other_right)
            if gap < reach and max(other_low - high, low - other_high) < reach:
                raise ParameterError("parts", f"the risers of {riser.instance}.{riser.port} and "
                                              f"{other.instance}.{other.port} come {gap} nm apart on {metal}, "
                                              f"under the {reach} nm it needs")


# FLOORPLAN
def copy_cell(layout, source):
    """The cell of the source's name in layout, copied with its subcells unless it is there already."""
    existing = layout.cell(source.name)
    if existing is not None:
        return existing
    target = layout.create_cell(source.name)
    target.copy_shapes(source)
    for instance in source.each_inst():
        child = copy_cell(layout, instance.cell)
        array = instance.cell_inst.dup()
        array.cell_index = child.cell_index()
        target.insert(array)
    return target


def insert(drawing, instance, part, corner):
    """Places a copy of the part with its bounding box's lower left corner at corner = (x, y); returns the
    shift from the part's own frame and its bounding box there."""
    source = part.drawing.cell
    box = source.bbox()
    if box.empty():
        raise ParameterError("parts", f"part {instance} ({part.name}) has no shapes")
    shift = kdb.Vector(corner[0] - box.left, corner[1] - box.bottom)
    cell = copy_cell(drawing.layout, source)
    drawing.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(shift)))
    return shift, box


def channel(order):
    """Each track's net and centre, from the upper parts down."""
    half = tech.MN_WIDTH // 2
    return [(net, -CHANNEL_GAP - half - index * TRACK_PITCH) for index, net in enumerate(order)]


def row_width(parts):
    return sum(part.drawing.cell.bbox().width() for _, part, _ in parts) + PART_GAP * (len(parts) - 1)


def place(drawing, parts, below, track_y):
    """Places the parts left to right with their bottoms at y = 0, and those below the channel with their tops
    CHANNEL_GAP under its lowest track, centred on the row above; returns a riser for every port. A riser
    from above steps onto its net's first track, one from below onto its last."""
    first, last = {}, {}
    for net, y in track_y:
        first.setdefault(net, y)
        last[net] = y
    risers = []
    x = 0
    for instance, part, connections in parts:
        shift, box = insert(drawing, instance, part, (x, 0))
        for port in part.ports:
            metal, left, right, end = access(instance, part, port)
            net = connections[port]
            risers.append(Riser(instance, port, net, metal, left + shift.x, right + shift.x, end + shift.y,
                                first[net]))
        x += box.width() + PART_GAP
    if not below:
        return risers

    top = track_y[-1][1] - tech.MN_WIDTH // 2 - CHANNEL_GAP
    x = tech.snap((row_width(parts) - row_width(below)) / 2)
    for instance, part, connections in below:
        box = part.drawing.cell.bbox()
        shift, _ = insert(drawing, instance, part, (x, top - box.height()))
        for port in part.ports:
            metal, left, right, end = access(instance, part, port, up=True)
            net = connections[port]
            risers.append(Riser(instance, port, net, metal, left + shift.x, right + shift.x, end + shift.y,
                                last[net], up=True))
        x += box.width() + PART_GAP
    return risers


def access(instance, part, port, up=False):
    """Layer, left, right and far end of the riser from the lowest pin of the port that can drop straight
    down, or with up from the highest that can rise straight up."""
    pins = sorted((pin for pin in part.drawing.pins if pin.net == port), key=lambda pin: -pin.box[3] if up else pin.box[1])
    if not pins:
        raise ParameterError("parts", f"part {instance} ({part.name}) draws no pin for its port {port}")
    reasons = []
    for pin in pins:
        if pin.metal not in RULES:
            reasons.append(f"its pin is on {pin.metal}, which would cross the channel's tracks")
            continue
        left, right = pin.box[0], pin.box[2]
        least = RULES[pin.metal][0]
        if right - left < least:
            left = tech.snap((left + right - least) / 2)
            right = left + least
        hits = blocked(part, pin, left, right, up)
        if hits.is_empty():
            return pin.metal, left, right, pin.box[1] if up else pin.box[3]
        where = hits.bbox()
        reasons.append(f"{pin.metal} of another net at ({where.left / 1000:g}, {where.bottom / 1000:g}; "
                       f"{where.right / 1000:g}, {where.top / 1000:g}) um lies {'above' if up else 'below'} its "
                       f"pin or too close to the way {'up' if up else 'down'}")
    raise ParameterError("parts", f"pin {port} of part {instance} ({part.name}) cannot be reached straight "
                                  f"{'up' if up else 'down'}: " + "; ".join(reasons))


# CHANNEL
def pad_width(metal):
    return tech.VIA_SIZE + 2 * tech.MN_OVER_VIA if metal != "Metal5" else tech.TOPVIA_SIZE + 2 * tech.M5_OVER_TOPVIA


def via_end(via):
    if via == tech.TOPVIA1:
        return tech.TOPVIA_SIZE // 2 + tech.TM1_OVER_TOPVIA
    return tech.VIA_SIZE // 2 + tech.MN_OVER_VIA_END


def draw_via(drawing, via, x, y):
    if via == tech.TOPVIA1:
        half = tech.TOPVIA_SIZE // 2
        drawing.box(via, x - half, y - half, x + half, y + half)
    else:
        drawing.via(via, x, y)


def route(drawing, risers, ports, order, track_y, groups=None):
    half = tech.MN_WIDTH // 2
    first_y = {}
    for net, y in track_y:
        first_y.setdefault(net, y)

    # RISERS
    # Each riser runs on its pin's own layer to its track and steps onto Metal4 there.
    for riser in risers:
        y = riser.track
        via, upper = STEPS[riser.metal]
        low, high = riser.span()
        drawing.box(tech.METALS[riser.metal], riser.left, low, riser.right, high)
        while True:
            draw_via(drawing, via, riser.centre, y)
            if upper == "Metal4":
                break
            width = pad_width(upper)
            length = width if upper == "Metal5" else PAD_LENGTH
            drawing.box(tech.METALS[upper], riser.centre - width // 2, y - length // 2, riser.centre + width // 2,
                        y + length // 2)
            via, upper = STEPS[upper]

    # SHIELDS
    # A net with several tracks runs each of them the whole width of the channel, and a Metal3 strap left
    # of the parts joins them, so that the nets between two shields see the same neighbours along their length.
    end = tech.VIA_SIZE // 2 + tech.MN_OVER_VIA_END
    repeated = [net for net in dict.fromkeys(order) if order.count(net) > 1]
    widest = max(riser.centre for riser in risers) + end
    spans = {}
    leftmost = min(0, drawing.cell.bbox().left)
    for index, net in enumerate(repeated):
        x = leftmost - SHIELD_OFFSET - index * SHIELD_PITCH
        ys = [y for name, y in track_y if name == net]
        drawing.box(tech.METAL3, x - half, min(ys) - end, x + half, max(ys) + end)
        for y in ys:
            drawing.via(tech.VIA3, x, y)
        spans[net] = (x - end, widest)

    # TRACKS
    for net, y in track_y:
        if net in spans:
            left, right = spans[net]
        else:
            members = (groups or {}).get(net, (net,))
            xs = [riser.centre for riser in risers if riser.net in members]
            left, right = min(xs) - end, max(xs) + end
        if right - left < TRACK_LEAST:
            left = tech.snap((left + right - TRACK_LEAST) / 2)
            right = left + TRACK_LEAST
        drawing.box(tech.METAL4, left, y - half, right, y + half)
        if net in ports and y == first_y[net]:
            drawing.pin("Metal4", net, left, y - half, right, y + half)


# NETLIST
def subcircuits(instance, part):
    """The part's netlist as (name, text) blocks, one a subcircuit."""
    blocks, current = [], None
    for line in part.netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if current is None:
            if keyword != ".subckt" or len(fields) < 2:
                raise ParameterError("parts", f"the netlist of part {instance} holds {line!r} outside a subcircuit")
            current = (fields[1], [line])
            continue
        current[1].append(line)
        if keyword == ".ends":
            blocks.append((current[0], "\n".join(current[1]) + "\n"))
            current = None
    if current is not None:
        raise ParameterError("parts", f"the netlist of part {instance} ends inside subcircuit {current[0]}")
    header = next((text.split("\n")[0].split() for name, text in blocks if name == part.name), None)
    if header is None or header[2:] != list(part.ports):
        raise ParameterError("parts", f"the netlist of part {instance} has no subcircuit {part.name} with the "
                                      f"ports {' '.join(part.ports)}")
    return blocks


def netlist(name, parts, ports):
    written = {}
    for instance, part, _ in parts:
        for block_name, text in subcircuits(instance, part):
            if block_name == name:
                raise ParameterError("parts", f"part {instance} defines a subcircuit of the composed cell's name {name}")
            if written.setdefault(block_name, text) != text:
                raise ParameterError("parts", f"two parts define different subcircuits named {block_name}")
    lines = [f".subckt {name} {' '.join(ports)}"]
    for instance, part, connections in parts:
        lines.append(f"X{instance} {' '.join(connections[port] for port in part.ports)} {part.name}")
    lines.append(f".ends {name}")
    return "".join(written.values()) + "\n".join(lines) + "\n"
