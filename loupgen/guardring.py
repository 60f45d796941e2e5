from dataclasses import dataclass

from . import tech
from .errors import ParameterError

KINDS = ("ptap", "ntap")
RING_WIDTH = 400
CONTACT_PITCH = tech.CONT_SIZE + tech.CONT_SPACE + 20


@dataclass
class Ring:
    kind: str
    left: int  # outer edge of the Activ ring
    bottom: int
    right: int
    top: int
    width: int

    @property
    def outer_left(self):
        """Leftmost drawn shape of the ring, well included."""
        return self.left - (tech.NWELL_OVER_NTAP if self.kind == "ntap" else tech.PSD_OVER_TAP)


def check_ring(kind, width):
    if kind not in KINDS:
        raise ParameterError("kind", f"unknown guard ring kind {kind!r}, expected one of {', '.join(KINDS)}")
    if width < tech.CONT_SIZE + 2 * tech.ACTIV_OVER_CONT:
        raise ParameterError("ring width", f"{width} nm is under the {tech.CONT_SIZE + 2 * tech.ACTIV_OVER_CONT} nm a contacted ring needs")
    if not tech.on_grid(width):
        raise ParameterError("ring width", f"{width} nm is off the {tech.GRID} nm grid")


def draw_ring(drawing, kind, x0, y0, x1, y1, width=RING_WIDTH):
    """Closed, contacted tap ring whose inner edge is the box (x0, y0, x1, y1)."""
    check_ring(kind, width)
    x0, y0, x1, y1 = (tech.snap(v) for v in (x0, y0, x1, y1))
    left, bottom, right, top = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [
        (left, bottom, right, y0),
        (left, y1, right, top),
        (left, y0, x0, y1),
        (x1, y0, right, y1),
    ]
    for side in sides:
        drawing.box(tech.ACTIV, *side)
        drawing.box(tech.METAL1, *side)
    if kind == "ptap":
        grow = tech.PSD_OVER_TAP
        for side in sides:
            drawing.box(tech.PSD, side[0] - grow, side[1] - grow, side[2] + grow, side[3] + grow)
    else:
        grow = tech.NWELL_OVER_NTAP
        drawing.box(tech.NWELL, left - grow, bottom - grow, right + grow, top + grow)

    # CONTACTS
    # Corners are contacted once, by the horizontal sides.
    centre = width // 2
    for y in (bottom + centre, top - centre):
        for x in spread(left + centre, right - centre):
            drawing.contact(x, y)
    for x in (left + centre, right - centre):
        for y in spread(bottom + centre, top - centre)[1:-1]:
            drawing.contact(x, y)
    return Ring(kind, left, bottom, right, top, width)


def spread(start, end):
    count = max(2, (end - start) // CONTACT_PITCH + 1)
    step = (end - start) / (count - 1)
    return [tech.snap(start + i * step) for i in range(count)]
