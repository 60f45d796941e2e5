import re
from collections import Counter, defaultdict

import klayout.db as kdb
import pytest

from loupgen import caparray as array, compose as composition, tech
from loupgen.errors import ParameterError
from loupgen.primitives import caparray

TOPS = {"cs_p": "TOP_P", "cf_p": "TOP_P", "cs_n": "TOP_N", "cf_n": "TOP_N"}
ARRAY = dict(name="t", groups={"cs_p": 4, "cf_p": 4, "cs_n": 4, "cf_n": 4}, unit=5000, tops=TOPS)


def mims(primitive):
    drawing = primitive.drawing
    return [shape for shape in drawing.cell.shapes(drawing.layout.layer(*tech.MIM)).each()]


def unit_lines(primitive):
    return [line.split() for line in primitive.netlist.splitlines() if line.startswith("XC")]


# BAD INPUT
@pytest.mark.parametrize("change, parameter", [
    (dict(groups={}), "groups"),
    (dict(groups={"cs_p": 4, "cf_p": 0, "cs_n": 4, "cf_n": 4}), "groups"),
    (dict(groups={"cs_p": 3, "cf_p": 4, "cs_n": 4, "cf_n": 4}), "groups"),
    (dict(groups={"cs_p": 6, "cf_p": 4, "cs_n": 4, "cf_n": 4}), "groups"),
    (dict(groups={"cs_p": 4, "cf_p": 4.0, "cs_n": 4, "cf_n": 4}), "groups"),
    (dict(unit=1135), "unit"),
    (dict(unit=1500), "unit"),
    (dict(unit=5002), "unit"),
    (dict(unit=80000), "unit"),
    (dict(unit=5000.0), "unit"),
    (dict(unit={"cs_p": 5000}), "unit"),
    (dict(tops={"cs_p": "TOP_P"}), "tops"),
    (dict(tops={"cs_p": "A", "cf_p": "B", "cs_n": "C", "cf_n": "A"}), "tops"),
    (dict(kit="nokit"), "kit"),
    (dict(name="my caps"), "name"),
    (dict(name=""), "name"),
])
def test_caparray_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        caparray(**{**ARRAY, **change})
    assert error.value.parameter == parameter
    assert parameter in str(error.value)


# NAMES AND NETS
@pytest.mark.parametrize("groups, tops, parameter, message", [
    ({"a": 4, "b": 4}, {"a": "A", "b": "B"}, "tops", "top plate net A would short to the bottom plate port of group a"),
    ({"b": 4, "a": 4}, {"b": "B", "a": "A"}, "tops", "top plate net B would short to the bottom plate port of group b"),
    ({"a": 4, "b": 4}, {"a": "a", "b": "TOP"}, "tops", "top plate net a would short to the bottom plate port"),
    ({"a": 4, "b": 4}, {"a": "VSS", "b": "TOP"}, "tops", "top plate net VSS would short to the dummy net"),
    ({"a": 4, "b": 4}, {"a": "TOP", "b": "vss"}, "tops", "top plate net vss would short to the dummy net"),
    ({"a": 4, "b": 4}, {"a": "top", "b": "TOP"}, "tops", "top plate net top and TOP differ only in case"),
    ({"a": 4, "b": 4}, {"a": "TOP", "b": "top"}, "tops", "top plate net TOP and top differ only in case"),
    ({"a": 4, "b": 4}, {"a": "TOP P", "b": "TOP_N"}, "tops", "top plate net 'TOP P' must be letters"),
    ({"a": 4, "b": 4}, {"a": "", "b": "TOP_N"}, "tops", "top plate net '' must be letters"),
    ({"a": 4, "b": 4}, {"a": None, "b": "TOP_N"}, "tops", "top plate net None must be letters"),
    ({"a": 4, "A": 4}, {"a": "TOP_P", "A": "TOP_N"}, "groups", "group name a and A differ only in case"),
    ({"A": 4, "a": 4}, {"a": "TOP_P", "A": "TOP_N"}, "groups", "group name A and a differ only in case"),
    ({"a b": 4, "c": 4}, {"a b": "TOP_P", "c": "TOP_N"}, "groups", "group name 'a b' must be letters"),
    ({"": 4, "c": 4}, {"": "TOP_P", "c": "TOP_N"}, "groups", "group name '' must be letters"),
    ({"cs-p": 4, "c": 4}, {"cs-p": "TOP_P", "c": "TOP_N"}, "groups", "group name 'cs-p' must be letters"),
    ({1: 4, "c": 4}, {1: "TOP_P", "c": "TOP_N"}, "groups", "group name 1 must be letters"),
    ({"vss": 4, "c": 4}, {"vss": "TOP_P", "c": "TOP_N"}, "groups", "group name vss would put its bottom plate"),
    ({"dummy0": 4, "c": 4}, {"dummy0": "TOP_P", "c": "TOP_N"}, "groups", "group name dummy0 is kept"),
    ({"Dummy12": 4, "c": 4}, {"Dummy12": "TOP_P", "c": "TOP_N"}, "groups", "group name Dummy12 is kept"),
])
def test_caparray_refuses_names(groups, tops, parameter, message):
    with pytest.raises(ParameterError, match=message) as error:
        caparray("c", groups, 9080, tops)
    assert error.value.parameter == parameter


def test_names_beside_the_kept_ones_are_drawn():
    primitive = caparray("c_1", {"dummy": 2, "vss1": 2}, 5000, {"dummy": "TOP_A", "vss1": "VSS_B"})
    assert primitive.ports == ["TOP_A", "VSS_B", "DUMMY", "VSS1", "VSS"]
    active = [line[:3] for line in unit_lines(primitive) if not re.fullmatch(r"XCDUMMY\d+", line[0])]
    assert active == [["XCDUMMY", "TOP_A", "DUMMY"], ["XCVSS1", "VSS_B", "VSS1"]]


def test_kit_minimum_named():
    with pytest.raises(ParameterError, match="kit's minimum"):
        caparray(**{**ARRAY, "unit": 1135})


# NETLIST AND DRAWING
def test_units_and_dummies():
    primitive = caparray(**ARRAY)
    shapes = mims(primitive)
    assert len(shapes) == 6 * 6
    lines = unit_lines(primitive)
    active = {line[0]: int(line[-1].split("=")[1]) for line in lines if "DUMMY" not in line[0]}
    assert active == {"XCCS_P": 4, "XCCF_P": 4, "XCCS_N": 4, "XCCF_N": 4}
    dummies = [line for line in lines if "DUMMY" in line[0]]
    assert len(dummies) == 6 * 6 - 16
    assert all(line[1] == line[2] for line in dummies)
    assert all(shape.property(tech.MARK) == "loupgen caparray" for shape in shapes)


def test_pins_are_ports():
    primitive = caparray(**ARRAY)
    assert primitive.ports == ["TOP_P", "TOP_N", "CS_P", "CF_P", "CS_N", "CF_N", "VSS"]
    assert sorted(pin.net for pin in primitive.drawing.pins) == sorted(primitive.ports)


def test_group_centroids_meet_in_the_middle():
    _, _, units = array.build("t", ARRAY["groups"], ARRAY["unit"], TOPS)
    places = defaultdict(list)
    for unit in units:
        places[unit.group].append((unit.row, unit.column))
    middle = (2.5, 2.5)
    for group in ARRAY["groups"]:
        rows, columns = zip(*places[group])
        assert (sum(rows) / len(rows), sum(columns) / len(columns)) == middle
    assert len(places[None]) == 20
    ring = {place for place in places[None]}
    assert all(row in (0, 5) or column in (0, 5) for row, column in ring)


def test_unit_size_a_group():
    primitive = caparray(**{**ARRAY, "unit": {"cs_p": 5000, "cf_p": 5240, "cs_n": 5000, "cf_n": 5240}})
    sizes = Counter(shape.box.width() for shape in mims(primitive))
    assert sizes[5240] >= 8 and sizes[5000] >= 8
    lines = {line[0]: line for line in unit_lines(primitive)}
    assert "w=5.24u" in lines["XCCF_P"] and "w=5u" in lines["XCCS_P"]


def test_one_top_plate():
    primitive = caparray("t", {"a": 2, "b": 2}, 5000, {"a": "TOP", "b": "TOP"})
    assert primitive.ports == ["TOP", "A", "B", "VSS"]
    assert len(mims(primitive)) == 4 * 4


# PIN ACCESS
ONE_TOP = dict(name="t", groups={"a": 2, "b": 2}, unit=5000, tops={"a": "TOP", "b": "TOP"})


@pytest.mark.parametrize("arguments", [ARRAY, ONE_TOP])
def test_pins_stand_at_the_bottom_edge(arguments):
    primitive = caparray(**arguments)
    bottom = primitive.drawing.bbox().bottom
    assert sorted(pin.net for pin in primitive.drawing.pins) == sorted(primitive.ports)
    for pin in primitive.drawing.pins:
        assert pin.box[1] == bottom, pin.net
        assert composition.blocked(primitive, pin, pin.box[0], pin.box[2]).is_empty(), pin.net


def test_higher_plate_bus_reaches_further_left():
    primitive = caparray(**ARRAY)
    drawing = primitive.drawing
    metal = kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*tech.METAL3))).merged()
    buses = {}
    for pin in drawing.pins:
        if pin.metal == "Metal3":
            (polygon,) = metal.interacting(kdb.Region(kdb.Box(*pin.box))).each()
            buses[pin.net] = polygon.bbox()
    assert list(buses) == ["CS_P", "CF_P", "CS_N", "CF_N"]
    lefts = [box.left for box in buses.values()]
    assert lefts == sorted(lefts)
    tops = [box.top for box in buses.values()]
    assert tops == sorted(tops, reverse=True)


def test_top_plates_cross_the_plate_buses_alike():
    primitive = caparray(**ARRAY)
    drawing = primitive.drawing

    def region(spec):
        return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*spec))).merged()

    def net_of(metal, net):
        pin = next(pin for pin in drawing.pins if pin.net == net)
        return metal.interacting(kdb.Region(kdb.Box(*pin.box)))

    metal3, metal5 = region(tech.METAL3), region(tech.METAL5)
    crossings = {}
    for top, groups in (("TOP_P", ("CS_P", "CF_P")), ("TOP_N", ("CS_N", "CF_N"))):
        strip = net_of(metal5, top)
        crossings[top] = [(strip & net_of(metal3, group)).area() for group in groups]
    assert crossings["TOP_P"] == crossings["TOP_N"]
    assert all(area > 0 for area in crossings["TOP_P"])
