import klayout.db as kdb

from loupgen import tech
from loupgen.guardring import draw_ring
from loupgen.primitives import diffpair, mirror

MARKER = "loupgen caparray"


# MOS CELLS
def pair_n(name="pair_n"):
    return diffpair(name, "nmos", w=2000, l=1000, fingers=4, pattern="abba").drawing


def pair_p(name="pair_p"):
    return diffpair(name, "pmos", w=2000, l=1000, fingers=4, pattern="abba").drawing


def mirror_n(name="mirror_n"):
    return mirror(name, "nmos", w=2000, l=1000, fingers=2, ratios=(2,)).drawing


def shapes(drawing, spec):
    return drawing.cell.shapes(drawing.layer(spec))


def ring_activ(drawing):
    """Activ shapes without a marker, which are the tap ring's sides."""
    return [shape for shape in shapes(drawing, tech.ACTIV).each() if shape.property(tech.MARK) is None]


def without_ring(drawing):
    for shape in ring_activ(drawing):
        shapes(drawing, tech.ACTIV).erase(shape)
    return drawing


def with_gap(drawing, gap=1000):
    ring = kdb.Region()
    for shape in ring_activ(drawing):
        ring.insert(shape.box)
        shapes(drawing, tech.ACTIV).erase(shape)
    box = ring.bbox()
    middle = box.center().x
    ring -= kdb.Region(kdb.Box(middle - gap // 2, box.bottom - 10, middle + gap // 2, box.bottom + 2000))
    shapes(drawing, tech.ACTIV).insert(ring)
    return drawing


def in_ptap_ring(drawing):
    """Swaps the ntap ring of a PMOS cell for a ptap ring outside a well drawn over the devices."""
    without_ring(drawing)
    shapes(drawing, tech.NWELL).clear()
    devices = drawing.cell.bbox_per_layer(drawing.layer(tech.PSD))
    well = devices.enlarged(tech.NWELL_OVER_PACTIV, tech.NWELL_OVER_PACTIV)
    shapes(drawing, tech.NWELL).insert(well)
    inner = well.enlarged(500, 500)
    draw_ring(drawing, "ptap", inner.left, inner.bottom, inner.right, inner.top)
    return drawing


def shift_finger(drawing, device, distance):
    """Moves the gate strip of the first finger of a device sideways by distance nm, off the grid if asked."""
    _, x0, y0, x1, y1 = next(channel for channel in drawing.channels if channel[0] == device)
    for shape in list(shapes(drawing, tech.GATPOLY).each()):
        box = shape.box
        if box.left == x0 and box.right == x1 and box.bottom <= y0 and box.top >= y1:
            shape.box = box.moved(distance, 0)
            return drawing
    raise ValueError(f"no gate strip for device {device}")


def ring_in_subcell(drawing):
    """Moves the tap ring's Activ into a subcell placed once in the pair."""
    ring = drawing.layout.create_cell(drawing.name + "_ring")
    for shape in ring_activ(drawing):
        ring.shapes(drawing.layer(tech.ACTIV)).insert(shape)
        shapes(drawing, tech.ACTIV).erase(shape)
    drawing.cell.insert(kdb.CellInstArray(ring.cell_index(), kdb.Trans()))
    return drawing


def placed(drawing, copies):
    """A top cell holding copies of the drawn cell side by side."""
    top = drawing.layout.create_cell("top")
    step = drawing.cell.bbox().width() + 10000
    for index in range(copies):
        top.insert(kdb.CellInstArray(drawing.cell.cell_index(), kdb.Trans(index * step, 0)))
    return drawing.layout


def remark(drawing, value):
    for shape in shapes(drawing, tech.ACTIV).each():
        if shape.property(tech.MARK) is not None:
            if value is None:
                shape.delete_property(tech.MARK)
            else:
                shape.set_property(tech.MARK, value)
    return drawing


def marked_activ_only(name="bare"):
    """A marked Activ box with nothing else, from which no device can be extracted."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    shape = cell.shapes(layout.layer(*tech.ACTIV)).insert(kdb.Box(0, 0, 2000, 2000))
    shape.set_property(tech.MARK, "loupgen mirror")
    return layout


# CAPACITOR ARRAYS
def array(pattern, pitch=8000, unit=5000, shifts=None, name="caps"):
    """Draws a MIM array from rows of letters, top row first.

    A letter is an active unit of that group, "d" a dummy tied top to bottom and "." an empty site.
    Every group has its own bottom net on a Metal3 bus left of the array, and every top plate is on one
    TopMetal1 sheet. shifts moves all units of a group sideways by a few nm.
    """
    shifts = shifts or {}
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)

    def box(spec, x0, y0, x1, y1):
        return cell.shapes(layout.layer(*spec)).insert(kdb.Box(round(x0), round(y0), round(x1), round(y1)))

    def square(spec, x, y, size):
        return box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    rows = pattern.split()
    enclosure = pitch * 3 // 40
    plate = unit + 2 * enclosure
    groups = sorted({letter for row in rows for letter in row} - {"d", "."})
    bus = {group: -(index + 2) * pitch for index, group in enumerate(groups)}
    height = len(rows) * pitch

    for index, row in enumerate(rows):
        y = (len(rows) - 1 - index) * pitch
        active = [column for column, letter in enumerate(row) if letter not in "d."]
        spacing = plate / (len(active) + 1)
        track = spacing / 2
        for column, letter in enumerate(row):
            if letter == ".":
                continue
            x = column * pitch + shifts.get(letter, 0)
            square(tech.MIM, x, y, unit).set_property(tech.MARK, MARKER)
            square(tech.METAL5, x, y, plate)
            square(tech.VMIM, x, y, unit / 5)
            if letter == "d":
                square(tech.TOPVIA1, x + unit / 2 + enclosure / 2, y, enclosure / 2)
                continue

            # BOTTOM ROUTE
            y_track = y - plate / 2 + (active.index(column) + 1) * spacing
            square(tech.VIA4, x, y_track, track)
            box(tech.METAL4, bus[letter] - track / 2, y_track - track / 2, x + track / 2, y_track + track / 2)
            square(tech.VIA3, bus[letter], y_track, track)

    bus_width = plate / (2 * max(len(row) for row in rows) + 2)
    for x in bus.values():
        box(tech.METAL3, x - bus_width / 2, -pitch, x + bus_width / 2, height)
    box(tech.TOPMETAL1, -pitch / 2, -pitch / 2, max(len(row) for row in rows) * pitch, height - pitch / 2)
    return layout


def unit_centre(pattern, row, column, pitch=8000):
    rows = pattern.split()
    return column * pitch, (len(rows) - 1 - row) * pitch


def remove(layout, spec, x, y):
    """Erases the shapes of a layer that cover the point, in nm."""
    cell = layout.top_cell()
    shapes = cell.shapes(layout.layer(*spec))
    for shape in list(shapes.each()):
        if shape.box.contains(kdb.Point(x, y)):
            shapes.erase(shape)
    return layout


# OUTPUT
def write(path, *drawings):
    """Writes one or more drawn cells (Drawing or Layout) into one GDS file."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    for drawing in drawings:
        source = drawing.top_cell() if isinstance(drawing, kdb.Layout) else drawing.cell
        layout.create_cell(source.name).copy_tree(source)
    layout.write(str(path))
    return path
