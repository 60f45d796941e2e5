from dataclasses import dataclass, field

from . import tech
from .draw import Drawing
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


def build(block):
    drawing = Drawing(block.name)
    tracks = []
    y = 0

    # ROW PLACEMENT
    # Row 0 turns its gates up and row 1 turns them down, so both gate bands meet between the rows.
    rows = block.rows
    placements = []
    first = rows[0]
    column_tracks_0 = {}
    for index, net in enumerate(row_nets(first, "columns")):
        column_tracks_0[net] = Track(net, y + index * TRACK_PITCH)
    tracks += column_tracks_0.values()
    channel_top = y + (len(column_tracks_0) - 1) * TRACK_PITCH
    y_activ = channel_top + CHANNEL_OFFSET
    gate_tracks_0 = {}
    for index, net in enumerate(row_nets(first, "gates")):
        gate_tracks_0[net] = Track(net, y_activ + block.w + HEAD_OFFSET + index * TRACK_PITCH)
    tracks += gate_tracks_0.values()
    placements.append((first, y_activ, gate_tracks_0, column_tracks_0))
    last_head = y_activ + block.w + HEAD_OFFSET + (len(gate_tracks_0) - 1) * TRACK_PITCH

    if len(rows) == 2:
        second = rows[1]
        gate_tracks_1 = {}
        nets = row_nets(second, "gates")
        for index, net in enumerate(reversed(nets)):
            gate_tracks_1[net] = Track(net, last_head + FACING_HEADS + index * TRACK_PITCH)
        tracks += gate_tracks_1.values()
        top_head = last_head + FACING_HEADS + (len(nets) - 1) * TRACK_PITCH
        y_activ_1 = top_head + HEAD_OFFSET
        column_tracks_1 = {}
        for index, net in enumerate(row_nets(second, "columns")):
            column_tracks_1[net] = Track(net, y_activ_1 + block.w + CHANNEL_OFFSET + index * TRACK_PITCH)
        tracks += column_tracks_1.values()
        placements.append((second, y_activ_1, gate_tracks_1, column_tracks_1))

    for row, y_row, gate_tracks, column_tracks in placements:
        draw_row(drawing, block, row, y_row, gate_tracks, column_tracks)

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
    # A block without dummies may leave the body on no gate or column, so the body then gets a track of its own
    # on the ring's bottom side, clear of the tracks inside the ring.
    x_ring = ring_left + ring_width // 2
    if not any(t.net == block.body for t in tracks):
        tracks.append(Track(block.body, ring.bottom + ring_width // 2, [x_ring]))
    nets = list(block.ports) + [t.net for t in tracks if t.net not in block.ports]
    order = list(dict.fromkeys(nets))
    strap_x = {}
    for index, net in enumerate(order):
        strap_x[net] = ring.outer_left - VERTICAL_MARGIN - index * TRACK_PITCH
    half = tech.MN_WIDTH // 2
    for track in tracks:
        x_strap = strap_x[track.net]
        right = max(track.vias) + VIA_END
        drawing.box(tech.METAL2, x_strap - VIA_END, track.y - half, right, track.y + half)
        drawing.via(tech.VIA2, x_strap, track.y)
        if track.net == block.body:
            drawing.via(tech.VIA1, x_ring, track.y)
    for net in order:
        ys = [t.y for t in tracks if t.net == net]
        if not ys:
            raise AssertionError(f"net {net} has no track")
        bottom, top = min(ys) - VIA_END, max(ys) + VIA_END
        if top - bottom < VERTICAL_MIN:
            middle = (top + bottom) // 2
            bottom, top = middle - VERTICAL_MIN // 2, middle + VERTICAL_MIN // 2
        x = strap_x[net]
        drawing.box(tech.METAL3, x - half, bottom, x + half, top)
        if net in block.ports:
            drawing.pin("Metal3", net, x - half, bottom, x + half, top)
    return drawing


def kdb_bbox(drawing, spec):
    return drawing.cell.bbox(drawing.layer(spec))
