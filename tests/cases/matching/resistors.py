import klayout.db as kdb

from loupgen import tech
from loupgen.draw import Drawing
from loupgen.guardring import draw_ring

HEAD = 300
PITCH = 300  # 1% of it is 3 nm, within reach of the 5 nm shifts the dummy rule allows
WIDTH = 100
LENGTH = 2000
METALS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4]
VIAS = [tech.VIA1, tech.VIA2, tech.VIA3]


def row(sequence, shifts=None, ring=True, name="resistors"):
    """Parallel groups of segments, d for a dummy and A or B for a group, each group's heads joined on a metal
    of its own; shifts moves a segment by its place in the sequence."""
    shifts = shifts or {}
    drawing = Drawing(name)
    groups = sorted(set(sequence) - {"d"})
    for place, letter in enumerate(sequence):
        x = place * PITCH + shifts.get(place, 0)
        body = drawing.box(tech.POLYRES, x, 0, x + WIDTH, LENGTH)
        drawing.mark(body, "resistor")
        for bottom, top, sign in ((-HEAD, 0, -1), (LENGTH, LENGTH + HEAD, 1)):
            drawing.box(tech.GATPOLY, x, bottom, x + WIDTH, top)
            drawing.box(tech.CONT, x, bottom, x + WIDTH, top)
            drawing.box(tech.METAL1, x, bottom, x + WIDTH, top)
            if letter == "d":
                edge = -1000 if place == 0 else len(sequence) * PITCH + 1000
                drawing.box(tech.METAL1, edge, bottom, x + (WIDTH if place == 0 else 0), top)
                continue
            level = groups.index(letter)
            end = (LENGTH + HEAD + 1000 + 500 * level) if sign > 0 else (-HEAD - 1000 - 500 * level)
            for step in range(level + 1):
                drawing.box(VIAS[step], x, bottom, x + WIDTH, top)
                drawing.box(METALS[step + 1], x, bottom, x + WIDTH, end if step == level else top)
            drawing.box(METALS[level + 1], -500, end - 100 * sign, len(sequence) * PITCH, end)
    right = len(sequence) * PITCH + 1000
    drawing.box(tech.METAL1, -1100, -HEAD, -1000, LENGTH + HEAD)
    drawing.box(tech.METAL1, right, -HEAD, right + 100, LENGTH + HEAD)
    if ring:
        draw_ring(drawing, "ptap", -1000, -4000, len(sequence) * PITCH + 1000, LENGTH + 4000)
    return drawing.layout


def write(path, layout):
    layout.write(str(path))
    return path
