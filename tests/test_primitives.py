import re

import klayout.db as kdb
import pytest

from loupgen import cli, tech
from loupgen.cells import REFERENCE
from loupgen.errors import ParameterError
from loupgen.mos import symmetric
from loupgen.primitives import diffpair, guardring, mirror

NMOS_MIRROR = dict(name="t", kind="nmos", w=2000, l=1000, fingers=2, ratios=(2,))
PAIR = dict(name="t", kind="nmos", w=2000, l=500, fingers=4)
MOS_CELLS = [name for name in REFERENCE if not name.startswith(("lg_caps", "lg_compose", "lg_stack", "lg_tgate", "lg_resistor", "lg_rows"))]


def region(primitive, spec):
    drawing = primitive.drawing
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*spec))).merged()


def gates(primitive):
    return (region(primitive, tech.GATPOLY) & region(primitive, tech.ACTIV)).each()


def device_lines(primitive):
    return [line.split() for line in primitive.netlist.splitlines() if line.startswith("XM")]


# BAD INPUT
@pytest.mark.parametrize("change, parameter", [
    (dict(w=100), "w"),
    (dict(l=120), "l"),
    (dict(w=2002), "w"),
    (dict(l=1003), "l"),
    (dict(w=2000.0), "w"),
    (dict(kind="bjt"), "kind"),
    (dict(fingers=3), "fingers"),
    (dict(fingers=0), "fingers"),
    (dict(ratios=(1,)), "fingers"),
    (dict(ratios=(0,)), "ratios"),
    (dict(kit="nokit"), "kit"),
    (dict(name="my cell"), "name"),
    (dict(name=""), "name"),
])
def test_mirror_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        mirror(**{**NMOS_MIRROR, **change})
    assert error.value.parameter == parameter
    assert parameter in str(error.value)


@pytest.mark.parametrize("change, parameter", [
    (dict(fingers=6), "fingers"),
    (dict(fingers=2), "fingers"),
    (dict(pattern="spiral"), "pattern"),
    (dict(body="VDD"), "body"),
    (dict(w=145), "w"),
    (dict(kit="nokit"), "kit"),
    (dict(name="my cell"), "name"),
    (dict(name=""), "name"),
])
def test_pair_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        diffpair(**{**PAIR, **change})
    assert error.value.parameter == parameter


@pytest.mark.parametrize("change, parameter", [
    (dict(kind="well"), "kind"),
    (dict(width=200), "ring width"),
    (dict(width=403), "ring width"),
    (dict(box=(0, 0, 3001, 2000)), "box"),
    (dict(box=(0, 0, 200, 2000)), "box"),
    (dict(kit="nokit"), "kit"),
])
def test_guardring_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        guardring(**{**dict(name="t", kind="ptap", box=(0, 0, 3000, 2000)), **change})
    assert error.value.parameter == parameter


def test_refused_cell_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setitem(REFERENCE, "lg_bad", lambda: mirror(**{**NMOS_MIRROR, "w": 100}))
    assert cli.main(["build", "lg_bad", "--out", str(tmp_path)]) == 2
    assert not any(tmp_path.rglob("*"))


def test_failed_write_leaves_no_partial_gds(tmp_path):
    primitive = mirror(**NMOS_MIRROR)
    gds = tmp_path / "gds" / "t.gds"
    spice = tmp_path / "spice" / "t.spice"
    spice.parent.mkdir(parents=True)
    spice.with_name("t.partial.spice").mkdir()
    with pytest.raises(OSError):
        primitive.write(gds, spice)
    assert not gds.exists()
    assert not list((tmp_path / "gds").iterdir())


def test_unknown_cell_is_refused(tmp_path):
    assert cli.main(["build", "lg_nothing", "--out", str(tmp_path)]) == 2
    assert not any(tmp_path.rglob("*"))


# PATTERNS
def test_symmetric_sequence_centres_every_group():
    for counts in ({"IN": 1, "OUT": 2}, {"A": 2, "B": 2}, {"IN": 2, "OUT1": 4, "OUT2": 2}, {"A": 4, "B": 4}):
        sequence = symmetric(counts, "fingers")
        assert sorted(sequence) == sorted(n for n, c in counts.items() for _ in range(c))
        middle = (len(sequence) - 1) / 2
        for name in counts:
            places = [i for i, n in enumerate(sequence) if n == name]
            assert sum(places) / len(places) == middle


def test_two_odd_groups_cannot_be_centred():
    with pytest.raises(ParameterError, match="at most one group"):
        symmetric({"A": 1, "B": 3}, "fingers")


# NETLIST AGAINST DRAWING
@pytest.mark.parametrize("name", MOS_CELLS)
def test_netlist_fingers_match_drawn_gates(name):
    primitive = REFERENCE[name]()
    drawn = len(list(gates(primitive)))
    listed = 0
    for fields in device_lines(primitive):
        m = int(re.search(r"m=(\d+)", " ".join(fields)).group(1))
        listed += m
    assert drawn == listed


@pytest.mark.parametrize("name", MOS_CELLS)
def test_channels_have_drawn_size(name):
    primitive = REFERENCE[name]()
    fields = device_lines(primitive)[0]
    w = round(float(re.search(r"w=([\d.]+)u", " ".join(fields)).group(1)) * 1000)
    l = round(float(re.search(r"l=([\d.]+)u", " ".join(fields)).group(1)) * 1000)
    for channel in gates(primitive):
        box = channel.bbox()
        assert (box.width(), box.height()) == (l, w)


def test_pins_are_the_ports():
    for name, factory in REFERENCE.items():
        primitive = factory()
        assert sorted(pin.net for pin in primitive.drawing.pins) == sorted(primitive.ports), name
        header = [line.split() for line in primitive.netlist.splitlines() if line.startswith(".subckt")][-1]
        assert header[:2] == [".subckt", name] and header[2:] == primitive.ports


def test_dummies_are_tied_off():
    for name in MOS_CELLS:
        primitive = REFERENCE[name]()
        dummies = [f for f in device_lines(primitive) if f[0].startswith("XMDUMMY")]
        assert len(dummies) >= 2
        for drain, gate, source, body in (f[1:5] for f in dummies):
            assert drain == source and gate == body


# RING
@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed(kind):
    primitive = guardring("t", kind, (0, 0, 3000, 2000))
    activ = list(region(primitive, tech.ACTIV).each())
    assert len(activ) == 1 and activ[0].holes() == 1
    metal = list(region(primitive, tech.METAL1).each())
    assert len(metal) == 1 and metal[0].holes() == 1


def test_devices_sit_inside_their_ring():
    for name in MOS_CELLS:
        primitive = REFERENCE[name]()
        activ = list(region(primitive, tech.ACTIV).each())
        ring = max(activ, key=lambda p: p.bbox().area())
        inside = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
        devices = kdb.Region([p for p in activ if p is not ring])
        assert devices.count() == len(activ) - 1 > 0
        assert (devices - inside).is_empty()
        assert (region(primitive, tech.GATPOLY) - inside).is_empty()


# CENTROIDS
def centroids(primitive):
    places = {}
    for device, x0, y0, x1, y1 in primitive.drawing.channels:
        places.setdefault(device, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return {device: tuple(sum(c) / len(c) for c in zip(*points)) for device, points in places.items()}


@pytest.mark.parametrize("pattern", ["abba", "cross"])
def test_pair_halves_share_a_centroid(pattern):
    found = centroids(diffpair(**{**PAIR, "fingers": 8, "pattern": pattern}))
    assert found["A"] == found["B"]


@pytest.mark.parametrize("cascode", [False, True])
def test_mirror_devices_share_a_centroid(cascode):
    found = centroids(mirror(**{**NMOS_MIRROR, "fingers": 4, "ratios": (1, 3), "cascode": cascode}))
    assert found["IN"][0] == found["OUT1"][0] == found["OUT2"][0]
