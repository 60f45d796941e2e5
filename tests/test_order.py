import klayout.db as kdb
import pytest

from loupgen import tech
from loupgen.errors import ParameterError
from loupgen.primitives import block, caparray, compose, diffpair, mirror

DEVICES = [("MA", "A", "B", "VSS", 2), ("MB", "B", "A", "VSS", 2)]
ORDER = {"columns": ["VSS", "A", "VSS", "B", "VSS"], "gates": ["VSS", "B", "VSS", "A", "VSS"],
         "straps": ["VSS", "A", "VSS", "B", "VSS"]}


def metal(primitive, spec):
    drawing = primitive.drawing
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*spec)))


def tracks(primitive):
    """Metal2 tracks as (left, right, y) sorted by height."""
    return sorted(((box.left, box.right, box.center().y) for box in (p.bbox() for p in metal(primitive, tech.METAL2).each())),
                  key=lambda track: track[2])


# TRACK AND STRAP ORDER
def test_ordered_tracks_run_the_whole_row():
    primitive = block("o", "nmos", 1000, 130, DEVICES, order=ORDER)
    found = tracks(primitive)
    assert len(found) == len(ORDER["columns"]) + len(ORDER["gates"])
    assert len({right for _, right, _ in found}) == 1


def test_short_tracks_keep_shields_whole():
    primitive = block("o", "nmos", 1000, 130, DEVICES, order={**ORDER, "full": False})
    rights = {right for _, right, _ in tracks(primitive)}
    assert len(rights) > 1


def test_halves_get_mirrored_neighbours():
    primitive = block("o", "nmos", 1000, 130, DEVICES, order=ORDER)
    found = [y for _, _, y in tracks(primitive)]
    pitch = found[1] - found[0]
    assert all(second - first == pitch for first, second in zip(found[:4], found[1:5]))


def test_shield_straps_are_joined():
    order = {**ORDER, "straps": ["VSS", "A", "VSS", "B", "VSS"]}
    primitive = block("o", "nmos", 1000, 130, DEVICES, order=order)
    straps = [p.bbox() for p in metal(primitive, tech.METAL3).each()]
    assert len(straps) == 5
    pins = [pin for pin in primitive.drawing.pins if pin.net == "VSS"]
    assert len(pins) == 1


def test_no_order_draws_as_before():
    plain = block("o", "nmos", 1000, 130, DEVICES)
    # VSS, A and B on the columns and VSS (the dummies' gates), B and A on the gates, one track each
    assert len(tracks(plain)) == 6
    assert len(metal(plain, tech.METAL3)) == 3
    assert len({right for _, right, _ in tracks(plain)}) > 1


@pytest.mark.parametrize("order, message", [
    ({"columns": ["VSS", "A"], "gates": ORDER["gates"], "straps": ORDER["straps"]}, "columns leaves out B"),
    ({**ORDER, "straps": ["VSS", "A"]}, "straps leaves out B"),
    ({**ORDER, "gates": ORDER["gates"] + ["NOWHERE"]}, "gates names NOWHERE"),
    ({"columns": ORDER["columns"], "gates": ORDER["gates"]}, "must give the lists"),
    ({**ORDER, "extra": []}, "must give the lists"),
    ({**ORDER, "full": "yes"}, "must be True or False"),
    ({**ORDER, "gates": "VSS A B"}, "must be a list"),
])
def test_bad_order_is_refused(order, message):
    with pytest.raises(ParameterError, match=message) as error:
        block("o", "nmos", 1000, 130, DEVICES, order=order)
    assert error.value.parameter == "order"


# BLOCK WITHOUT DUMMIES
def test_block_without_dummies_lists_none_and_is_shorter():
    bare = block("o", "nmos", 1000, 130, DEVICES, dummies=False)
    dressed = block("o", "nmos", 1000, 130, DEVICES)
    assert "DUMMY" not in bare.netlist
    assert "DUMMY" in dressed.netlist
    assert bare.drawing.cell.bbox().width() < dressed.drawing.cell.bbox().width()


def test_block_dummies_must_be_a_flag():
    with pytest.raises(ParameterError) as error:
        block("o", "nmos", 1000, 130, DEVICES, dummies="no")
    assert error.value.parameter == "dummies"


# PAIR TRACKS
def test_pair_drains_and_gates_stand_between_shields():
    pair = diffpair("o", "nmos", 1000, 200, 4)
    found = tracks(pair)
    assert len(found) == 10
    assert len({right for _, right, _ in found}) == 1


# MATCHED CHANNEL TRACKS
def test_matched_nets_share_their_span():
    left = mirror("o_left", "nmos", 2000, 1000, 4)
    right = mirror("o_right", "nmos", 2000, 1000, 4)
    parts = [("L", left, {"IN": "BIAS", "OUT": "A", "VSS": "VSS"}),
             ("M", right, {"IN": "BIAS", "OUT": "B", "VSS": "VSS"}),
             ("R", mirror("o_far", "nmos", 2000, 1000, 4), {"IN": "BIAS", "OUT": "A2", "VSS": "VSS"})]
    plain = compose("o", parts, ["A", "B", "A2", "BIAS", "VSS"])
    matched = compose("o", parts, ["A", "B", "A2", "BIAS", "VSS"], matched=[("A", "A2")])
    pins = {pin.net: pin.box for pin in matched.drawing.pins}
    assert pins["A"][0] == pins["A2"][0] and pins["A"][2] == pins["A2"][2]
    plain_pins = {pin.net: pin.box for pin in plain.drawing.pins}
    assert plain_pins["A"][2] - plain_pins["A"][0] < pins["A"][2] - pins["A"][0]


@pytest.mark.parametrize("matched, message", [
    ([("A",)], "two or more nets"),
    ([("A", "NOWHERE")], "NOWHERE is no net"),
    ([("A", "B"), ("B", "A2")], "more than one matched group"),
    ([("A", "VSS")], "shield tracks"),
    ("A B", "list of groups"),
])
def test_bad_matched_groups_are_refused(matched, message):
    left = mirror("o_left", "nmos", 2000, 1000, 4)
    parts = [("L", left, {"IN": "BIAS", "OUT": "A", "VSS": "VSS"}),
             ("M", left, {"IN": "BIAS", "OUT": "B", "VSS": "VSS"}),
             ("R", left, {"IN": "BIAS", "OUT": "A2", "VSS": "VSS"})]
    tracks_order = ["VSS", "A", "B", "A2", "BIAS", "VSS"]
    with pytest.raises(ParameterError, match=message) as error:
        compose("o", parts, ["A", "B", "A2", "BIAS", "VSS"], tracks=tracks_order, matched=matched)
    assert error.value.parameter == "matched"


# SHORT BOTTOM-PLATE LINES
def test_short_lines_end_at_their_group():
    groups, tops = {"cin": 8, "cref": 2}, {"cin": "TOP", "cref": "TOP"}
    equal = caparray("o", groups, 2530, tops)
    short = caparray("o", groups, 2530, tops, lines="short")
    assert metal(short, tech.METAL4).area() < metal(equal, tech.METAL4).area()
    assert len(list(metal(short, tech.VIA4).each())) == len(list(metal(equal, tech.VIA4).each()))


def test_unknown_line_style_is_refused():
    with pytest.raises(ParameterError) as error:
        caparray("o", {"a": 2, "b": 2}, 5000, {"a": "T1", "b": "T2"}, lines="long")
    assert error.value.parameter == "lines"
