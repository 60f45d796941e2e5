from dataclasses import dataclass, field

from . import tech
from .draw import Drawing
from .errors import ParameterError
from .guardring import draw_ring

END_COLUMN = 300  # Activ from a row end to its first gate minus the contact clearance
COLUMN_PITCH = 380  # gate to gate across a contacted column
SEGMENT_GAP = 300
TRACK_PITCH = 410
HEAD_SIZE = 300
HEAD_PAD = 310
HEAD_OFFSET = 400  # Activ edge to the first gate head centre
FACING_HEADS = 500  # head to head where two rows turn their gates to each other
CHANNEL_OFFSET = 350  # Activ edge to the first diffusion track centre
VIA_END = tech.VIA_SIZE // 2 + tech.MN_OVER_VIA_END
RING_MARGIN = 500
VERTICAL_MARGIN = 500
VERTICAL_MIN = 1000


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str


@dataclass
class Segment:
    columns: list
    gates: list
    devices: list

    @property
    def fingers(self):
        return len(self.gates)


@dataclass
class Row:
    segments: list
    flipped: bool = False  # gates below the diffusion, tracks above


@dataclass
class Track:
    net: str
    y: int
    vias: list = field(default_factory=list)


@dataclass
class Block:
    """Rows of MOS fingers of one kind and size, routed to a vertical strap a net, in a guard ring."""

    name: str
    kind: str
    w: int
    l: int
    rows: list
    devices: list
    body: str
    ports: list
    family: str | None  # mirror or diffpair; None for an unmatched block, which gets no marker
    order: dict | None = None  # columns, gates and straps, each nearest first; a repeated net is a shield

    def segment_width(self, segment):
        return END_COLUMN + segment.fingers * (self.l + COLUMN_PITCH)

    def row_width(self, row):
        return sum(self.segment_width(s) for s in row.segments) + SEGMENT_GAP * (len(row.segments) - 1)


def row_nets(row, field):
    """Nets of the row's gates or columns, in order of first use."""
    nets = []
    for segment in row.segments:
        for net in getattr(segment, field):
            if net not in nets:
                nets.append(net)
    return nets


def draw_row(drawing, block, row, y_activ, gate_tracks, column_tracks):
    """Draws one row with its Activ bottom at y_activ; gate_tracks and column_tracks map a net to a Track."""
    w, l = block.w, block.l
    x = -block.row_width(row) // 2
    gate_side = -1 if row.flipped else 1
    gate_edge = y_activ if row.flipped else y_activ + w
    column_edge = y_activ + w if row.flipped else y_activ
    poly_top = y_activ + w + tech.POLY_ENDCAP
    poly_bottom = y_activ - tech.POLY_ENDCAP
    contacts = contact_rows(w)
    for segment in row.segments:
        activ = drawing.box(tech.ACTIV, x, y_activ, x + block.segment_width(segment), y_activ + w)
        if block.family:
            drawing.mark(activ, block.family)
        centre = x + END_COLUMN // 2
        for index, net in enumerate(segment.columns):
            for y in contacts:
                drawing.contact(centre, y_activ + y)
            track = column_tracks[net]
            strip_end = track.y - gate_side * VIA_END
            half = tech.VIA_SIZE // 2 + tech.M1_OVER_VIA
            drawing.box(tech.METAL1, centre - half, gate_edge, centre + half, strip_end)
            drawing.via(tech.VIA1, centre, track.y)
            track.vias.append(centre)
            if index < segment.fingers:
                gate_x = centre + tech.CONT_SIZE // 2 + tech.ACTIV_CONT_TO_POLY
                net_gate = segment.gates[index]
                track = gate_tracks[net_gate]
                head_x = gate_x + l // 2
                if gate_side > 0:
                    drawing.box(tech.GATPOLY, gate_x, poly_bottom, gate_x + l, track.y)
                else:
                    drawing.box(tech.GATPOLY, gate_x, track.y, gate_x + l, poly_top)
                drawing.channels.append((segment.devices[index], gate_x, y_activ, gate_x + l, y_activ + w))
                head = max(HEAD_SIZE, l) // 2
                drawing.box(tech.GATPOLY, head_x - head, track.y - HEAD_SIZE // 2, head_x + head, track.y + HEAD_SIZE // 2)
                drawing.contact(head_x, track.y)
                pad = max(HEAD_PAD, l) // 2
                drawing.box(tech.METAL1, head_x - pad, track.y - HEAD_PAD // 2, head_x + pad, track.y + HEAD_PAD // 2)
                drawing.via(tech.VIA1, head_x, track.y)
                track.vias.append(head_x)
                centre += l + COLUMN_PITCH
        x += block.segment_width(segment) + SEGMENT_GAP
    return gate_edge, column_edge


def contact_rows(w):
    """Centres of the contacts along a finger, spread evenly with the Activ clearance kept."""
    usable = w - 2 * tech.ACTIV_OVER_CONT
    count = max(1, (usable + tech.CONT_SPACE) // (tech.CONT_SIZE + tech.CONT_SPACE))
    if count == 1:
        return [tech.snap(w / 2)]
    pitch = (usable - tech.CONT_SIZE) / (count - 1)
    first = tech.ACTIV_OVER_CONT + tech.CONT_SIZE / 2
    return [tech.snap(first + i * pitch) for i in range(count)]


def side(row, field, order):
    """The tracks of one side of a row as (net, shield), nearest the diffusion first. Without an order every
    net has one track, in order of first use, farthest first on the column side as the library always drew it."""
    used = row_nets(row, field)
    if order is None:
        return [(net, False) for net in (reversed(used) if field == "columns" else used)]
    seen = set()
    sequence = []
    for net in order:
        sequence.append((net, net in seen))
        seen.add(net)
    return sequence


def check_order(block):
    """An order must name every net of its side, and only nets of the block."""
    if block.order is None:
        return
    if not isinstance(block.order, dict) or not {"columns", "gates", "straps"} <= set(block.order) <= {
            "columns", "gates", "straps", "full"}:
        raise ParameterError("order", f"{block.order!r} must give the lists columns, gates and straps, and may "
                                      "give full")
    if not isinstance(block.order.get("full", True), bool):
        raise ParameterError("order", f"full {block.order['full']!r} must be True or False")
    nets = set(block.ports) | {net for row in block.rows for field in ("columns", "gates") for net in row_nets(row, field)}
    for key in ("columns", "gates", "straps"):
        listed = block.order[key]
        if not isinstance(listed, (list, tuple)) or not all(isinstance(net, str) for net in listed):
            raise ParameterError("order", f"{key} {listed!r} must be a list of nets")
        unknown = sorted(set(listed) - nets)
        if unknown:
            raise ParameterError("order", f"{key} names {', '.join(unknown)}, which is no net of {block.name}")
        wanted = nets if key == "straps" else {n for row in block.rows for n in row_nets(row, key)}
        missing = sorted(wanted - set(listed))
        if missing:
            raise ParameterError("order", f"{key} leaves out {', '.join(missing)}")


def place_side(sequence, first_y, step):
    """Tracks from first_y in steps, the connected track of each net by name and the shields apart."""
    connected, shields = {}, []
    for index, (net, shield) in enumerate(sequence):
        track = Track(net, first_y + index * step)
        if shield:
            shields.append(track)
        else:
            connected[net] = track
    return connected, shields


def build(block):
    check_order(block)
    drawing = Drawing(block.name)
    order = block.order or {}
    shields = []

    # ROW PLACEMENT
    # Row 0 turns its gates up and row 1 turns them down, so both gate bands meet between the rows.
    rows = block.rows
    placements = []
    first = rows[0]
    columns_0 = side(first, "columns", order.get("columns"))
    channel_top = (len(columns_0) - 1) * TRACK_PITCH
    column_tracks_0, column_shields_0 = place_side(columns_0, channel_top, -TRACK_PITCH)
    y_activ = channel_top + CHANNEL_OFFSET
    gates_0 = side(first, "gates", order.get("gates"))
    gate_tracks_0, gate_shields_0 = place_side(gates_0, y_activ + block.w + HEAD_OFFSET, TRACK_PITCH)
    shields += column_shields_0 + gate_shields_0
    placements.append((first, y_activ, gate_tracks_0, column_tracks_0))
    last_head = y_activ + block.w + HEAD_OFFSET + (len(gates_0) - 1) * TRACK_PITCH

    if len(rows) == 2:
        second = rows[1]
        gates_1 = side(second, "gates", order.get("gates"))
        top_head = last_head + FACING_HEADS + (len(gates_1) - 1) * TRACK_PITCH
        gate_tracks_1, gate_shields_1 = place_side(gates_1, top_head, -TRACK_PITCH)
        y_activ_1 = top_head + HEAD_OFFSET
        columns_1 = side(second, "columns", order.get("columns"))
        if block.order is None:
            columns_1 = list(reversed(columns_1))
        column_tracks_1, column_shields_1 = place_side(columns_1, y_activ_1 + block.w + CHANNEL_OFFSET,
                                                       TRACK_PITCH)
        shields += gate_shields_1 + column_shields_1
        placements.append((second, y_activ_1, gate_tracks_1, column_tracks_1))

    for row, y_row, gate_tracks, column_tracks in placements:
        draw_row(drawing, block, row, y_row, gate_tracks, column_tracks)
    groups = [placements[0][3], placements[0][2]] + ([placements[1][2], placements[1][3]] if len(placements) == 2 else [])
    tracks = [track for group in groups for track in sorted(group.values(), key=lambda track: track.y)]

    # IMPLANT AND WELL
    inner = drawing.bbox()
    if block.kind == "pmos":
        # One pSD box over every finger and gate head, to avoid the notches separate boxes leave.
        implant = kdb_bbox(drawing, tech.ACTIV) + kdb_bbox(drawing, tech.GATPOLY)
        grow = max(tech.PSD_OVER_PACTIV, tech.PSD_OVER_POLY)
        drawing.box(tech.PSD, implant.left - grow, implant.bottom - grow, implant.right + grow, implant.top + grow)
        inner = drawing.bbox()

    # GUARD RING
    ring = draw_ring(drawing, "ntap" if block.kind == "pmos" else "ptap",
                     inner.left - RING_MARGIN, inner.bottom - RING_MARGIN,
                     inner.right + RING_MARGIN, inner.top + RING_MARGIN)
    ring_left, ring_width = ring.left, ring.width

    # NET STRAPS
    # Every net gets a Metal3 strap left of the ring, and its tracks run on Metal2 from the strap to their last via.
    # With an order, every track and shield runs the whole row instead (unless full is False, when only the
    # shields do), so that the nets of a matched pair carry equal wiring, and a net may have shield straps too. A block without dummies may leave the body on no gate
    # or column, so the body then gets a track of its own on the ring's bottom side, clear of the tracks inside
    # the ring.
    x_ring = ring_left + ring_width // 2
    if not any(t.net == block.body for t in tracks):
        tracks.append(Track(block.body, ring.bottom + ring_width // 2, [x_ring]))
    if block.order:
        straps = list(block.order["straps"])
    else:
        straps = list(dict.fromkeys(list(block.ports) + [t.net for t in tracks if t.net not in block.ports]))
    strap_x = {}
    for index, net in enumerate(straps):
        strap_x.setdefault(net, []).append(ring.outer_left - VERTICAL_MARGIN - index * TRACK_PITCH)
    half = tech.MN_WIDTH // 2
    row_end = max(x for track in tracks for x in track.vias) + VIA_END
    full = bool(block.order) and block.order.get("full", True)
    for track in tracks + shields:
        xs = strap_x[track.net]
        right = row_end if full or not track.vias else max(track.vias) + VIA_END
        drawing.box(tech.METAL2, min(xs) - VIA_END, track.y - half, right, track.y + half)
        for x_strap in xs:
            drawing.via(tech.VIA2, x_strap, track.y)
        if track.net == block.body:
            drawing.via(tech.VIA1, x_ring, track.y)
    for net, xs in strap_x.items():
        ys = [t.y for t in tracks + shields if t.net == net]
        if not ys:
            raise AssertionError(f"net {net} has no track")
        bottom, top = min(ys) - VIA_END, max(ys) + VIA_END
        if top - bottom < VERTICAL_MIN:
            middle = (top + bottom) // 2
            bottom, top = middle - VERTICAL_MIN // 2, middle + VERTICAL_MIN // 2
        for index, x in enumerate(xs):
            drawing.box(tech.METAL3, x - half, bottom, x + half, top)
            if net in block.ports and index == 0:
                drawing.pin("Metal3", net, x - half, bottom, x + half, top)
    return drawing


def kdb_bbox(drawing, spec):
    return drawing.cell.bbox(drawing.layer(spec))
