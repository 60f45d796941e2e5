import re

import klayout.db as kdb
import pytest

from loupgen import compose as composition, matching, tech
from loupgen.cells import REFERENCE
from loupgen.draw import Drawing
from loupgen.errors import ParameterError
from loupgen.primitives import Primitive, compose, mirrored, switch

from test_compose import PORTS, case, own_shapes, parts, strap

RESET = {"A": "RST", "B": "OUT1", "G": "PH", "VSS": "VSS"}
# The lower row's nets last, so that no riser from above runs down past the track of one from below.
ORDER = ["IN1", "IN2", "BIAS", "B1", "B2", "TAIL", "VSS", "OUT2", "OUT1", "RST", "PH", "VSS"]


def reset():
    return switch("t_reset", "nmos", w=1000, l=130, fingers=2)


def two_rows(below=None, **options):
    """The compose cases' parts above, a reset switch on OUT1 below."""
    below = [("RESET", reset(), RESET)] if below is None else below
    return compose("t", parts(), PORTS + ["RST", "PH"], below=below, **{"tracks": ORDER, **options})


def joined(layout, top, entries):
    """The Metal4 cluster each net's pins reach, from the pins of every part."""
    l2n, regions = matching.extract(layout, top)
    found = {}
    for instance in top.each_inst():
        _, part, connections = next(entry for entry in entries if entry[1].name == instance.cell.name)
        for pin in part.drawing.pins:
            centre = instance.cell_inst.trans * kdb.Box(*pin.box).center()
            net = l2n.probe_net(regions[pin.metal.lower()], centre)
            found.setdefault(connections[pin.net], set()).add(net.cluster_id)
    return l2n, regions, found


# BAD INPUT
@pytest.mark.parametrize("below, parameter", [
    ("RESET", "below"),
    ([("RESET", reset())], "parts"),
    ([("TAIL", reset(), RESET)], "parts"),
    ([("RESET", Drawing("t_reset"), RESET)], "parts"),
    ([("RESET", reset(), {**RESET, "G": "P H"})], "connections"),
    ([("RESET", reset(), {"A": "RST", "B": "OUT1", "G": "PH"})], "connections"),
])
def test_bad_lower_row_is_refused(below, parameter):
    with pytest.raises(ParameterError) as error:
        two_rows(below)
    assert error.value.parameter == parameter


@pytest.mark.parametrize("arguments, parameter", [
    (dict(name="t left"), "name"),
    (dict(name="t_reset"), "name"),
    (dict(about="diagonal"), "about"),
    (dict(about=None), "about"),
    (dict(part="t_reset"), "part"),
    (dict(part=Primitive("t_empty", ["A"], Drawing("t_empty"), ".subckt t_empty A\n.ends t_empty\n")), "part"),
])
def test_bad_mirror_is_refused(arguments, parameter):
    with pytest.raises(ParameterError) as error:
        mirrored(**{"name": "t_left", "part": reset(), "about": "vertical", **arguments})
    assert error.value.parameter == parameter


# MIRRORED PARTS
def test_mirror_exchanges_left_and_right():
    part = case("c", {"A": strap(0), "B": strap(1000, width=400)}, shapes=[("Metal2", (0, 0, 3000, 500))])
    left = mirrored("c_left", part)
    assert left.ports == part.ports
    assert [(pin.net, pin.metal, pin.box) for pin in left.drawing.pins] == [
        ("A", "Metal3", (-200, 1000, 0, 3000)), ("B", "Metal3", (-1400, 1000, -1000, 3000))]
    box = left.drawing.cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (-3000, 0, 0, 3000)


def test_mirror_about_a_horizontal_axis_turns_the_part_over():
    part = case("c", {"A": strap(0)})
    below = mirrored("c_below", part, about="horizontal")
    assert [pin.box for pin in below.drawing.pins] == [(0, -3000, 200, -1000)]


def test_mirror_wraps_the_parts_netlist():
    part = reset()
    left = mirrored("t_left", part)
    assert left.netlist.startswith(part.netlist)
    assert left.netlist.endswith(".subckt t_left A B G VSS\nXt_reset A B G VSS t_reset\n.ends t_left\n")


# TWO ROWS
def test_lower_row_stands_under_the_channel_centred_on_the_upper():
    primitive = two_rows()
    instances = {instance.cell.name: instance.bbox() for instance in primitive.drawing.cell.each_inst()}
    lowest_track = min(box.bottom for box in own_shapes(primitive, tech.METAL4))
    lower = instances["t_reset"]
    assert lower.top == lowest_track - composition.CHANNEL_GAP
    upper = [box for name, box in instances.items() if name != "t_reset"]
    middle = (min(box.left for box in upper) + max(box.right for box in upper)) / 2
    assert abs(lower.center().x - middle) <= tech.GRID


@pytest.mark.parametrize("reverse", [False, True])
def test_every_pin_of_both_rows_joins_its_track(reverse):
    below = [("RESET", reset(), RESET), ("RESET2", mirrored("t_reset_left", reset()), {**RESET, "B": "OUT2"})]
    below = below[::-1] if reverse else below
    primitive = two_rows(below)
    l2n, regions, found = joined(primitive.drawing.layout, primitive.drawing.cell, parts() + below)
    for pin in primitive.drawing.pins:
        net = l2n.probe_net(regions["metal4"], kdb.Box(*pin.box).center())
        assert found[pin.net] == {net.cluster_id}, pin.net
    assert len(set().union(*found.values())) == len(found) == 11


def test_lower_riser_steps_onto_the_last_track_of_its_net():
    primitive = two_rows()
    tracks = sorted(own_shapes(primitive, tech.METAL4), key=lambda box: -box.center().y)
    first_vss, last_vss = (tracks[index].center().y for index, net in enumerate(ORDER) if net == "VSS")
    reset_box = next(i.bbox() for i in primitive.drawing.cell.each_inst() if i.cell.name == "t_reset")
    vias = {box.center().y for box in own_shapes(primitive, tech.VIA3)
            if reset_box.left <= box.center().x <= reset_box.right}
    assert last_vss in vias and first_vss not in vias


# CROSSINGS
# A riser from above that runs down past the track of a riser from below shares its layer and its x there.
def crossing(order):
    upper = case("u", {"A": strap(0)})
    lower = case("l", {"B": strap(0)})
    return compose("t", [("U", upper, {"A": "A"}), ("X", case("x", {"C": strap(0)}), {"C": "C"})], ["A", "B", "C"],
                   tracks=order, below=[("L", lower, {"B": "B"}), ("Y", case("y", {"C": strap(0)}), {"C": "C"})])


@pytest.mark.parametrize("order, refused", [
    (["B", "C", "A"], True),
    (["A", "B", "C"], True),
    (["A", "C", "B"], False),
])
def test_risers_of_both_rows_keep_clear(order, refused):
    if refused:
        with pytest.raises(ParameterError, match=r"the risers of (U\.A|L\.B) and (U\.A|L\.B) come") as error:
            crossing(order)
        assert error.value.parameter == "parts"
    else:
        crossing(order)


def test_pin_with_another_net_above_is_refused():
    blocked = case("c", {"A": strap(0), "B": strap(0, bottom=3500, top=4000)})
    with pytest.raises(ParameterError, match="cannot be reached straight up") as error:
        compose("t", [("U", case("u", {"A": strap(0)}), {"A": "A"})], ["A", "B"],
                below=[("L", blocked, {"A": "A", "B": "B"})])
    assert error.value.parameter == "parts"


# REFERENCE CELL
def test_reference_passes_the_matching_check(tmp_path, capsys):
    primitive = REFERENCE["lg_rows"]()
    gds = tmp_path / "lg_rows.gds"
    primitive.write(gds, tmp_path / "lg_rows.spice")
    assert matching.run([str(gds)]) == 0
    summary = capsys.readouterr().out.splitlines()[-1]
    assert re.fullmatch(r"checked 1 file, 3 groups judged, 0 violations", summary)


def test_reference_lists_both_rows():
    lines = REFERENCE["lg_rows"]().netlist.splitlines()
    assert lines[-7:] == [
        ".subckt lg_rows INP INN OUT1 OUT2 BIAS RST PH B1 B2 VSS",
        "XTAIL BIAS TAIL VSS lg_rows_tail",
        "XCAPS OUT1 OUT2 B1 B2 VSS lg_rows_caps",
        "XRESET1 RST OUT1 PH VSS lg_rows_reset_left",
        "XPAIR INP INN OUT1 OUT2 TAIL VSS lg_rows_pair",
        "XRESET2 RST OUT2 PH VSS lg_rows_reset",
        ".ends lg_rows",
    ]
