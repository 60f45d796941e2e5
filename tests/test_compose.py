import klayout.db as kdb
import pytest

from loupgen import compose as composition, matching, tech
from loupgen.cells import REFERENCE
from loupgen.draw import Drawing
from loupgen.errors import ParameterError
from loupgen.primitives import Primitive, caparray, compose, diffpair, mirror

PORTS = ["IN1", "IN2", "OUT1", "OUT2", "BIAS", "B1", "B2", "VSS"]
PAIR = {"G1": "IN1", "G2": "IN2", "D1": "OUT1", "D2": "OUT2", "S": "TAIL", "VSS": "VSS"}


def parts():
    tail = mirror("t_mirror", "nmos", w=2000, l=1000, fingers=4, ratios=(1,))
    pair = diffpair("t_pair", "nmos", w=2000, l=1000, fingers=4)
    caps = caparray("t_caps", {"b1": 2, "b2": 2}, 5000, {"b1": "TOP1", "b2": "TOP2"})
    return [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("PAIR", pair, PAIR),
        ("CAPS", caps, {"TOP1": "IN1", "TOP2": "IN2", "B1": "B1", "B2": "B2", "VSS": "VSS"}),
    ]


def case(name, pins, shapes=()):
    """A primitive of bare metal; pins maps a port to (metal, box), shapes are (metal, box) of no port."""
    drawing = Drawing(name)
    for metal, box in shapes:
        drawing.box(tech.METALS[metal], *box)
    for port, (metal, box) in pins.items():
        drawing.box(tech.METALS[metal], *box)
        drawing.pin(metal, port, *box)
    return Primitive(name, list(pins), drawing, f".subckt {name} {' '.join(pins)}\n.ends {name}\n")


def strap(x, bottom=1000, top=3000, width=200):
    return ("Metal3", (x, bottom, x + width, top))


def alone(primitive):
    """The case on its own, each port its own net and port."""
    return compose("t", [("X", primitive, {port: port for port in primitive.ports})], list(primitive.ports))


def own_shapes(primitive, spec):
    drawing = primitive.drawing
    return [shape.box for shape in drawing.cell.shapes(drawing.layout.layer(*spec)).each()]


# BAD INPUT
def renamed(index, **change):
    entries = parts()
    instance, part, connections = entries[index]
    entries[index] = (change.get("instance", instance), change.get("part", part),
                      change.get("connections", connections))
    return entries


@pytest.mark.parametrize("arguments, parameter", [
    (dict(kit="nokit"), "kit"),
    (dict(parts=[]), "parts"),
    (dict(parts=renamed(1, instance="TAIL")), "parts"),
    (dict(parts=renamed(1, part="t_pair")), "parts"),
    (dict(parts=renamed(1, part=Drawing("t_pair"))), "parts"),
    (dict(parts=[("TAIL", mirror("t", "nmos", w=2000, l=1000, fingers=2, ratios=(2,)), {})]), "parts"),
    (dict(parts=[("TAIL", mirror("t_mirror", "nmos", w=2000, l=1000, fingers=2, ratios=(2,)))]), "parts"),
    (dict(parts=renamed(0, connections={"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS", "VB": "BIAS"})), "connections"),
    (dict(parts=renamed(0, connections={"IN": "BIAS", "OUT": "TAIL"})), "connections"),
    (dict(parts=renamed(0, connections={"IN": "BIAS", "OUT": "TAIL", "VSS": "V SS"})), "connections"),
    (dict(parts=renamed(0, connections={"IN": "BIAS", "OUT": "SPARE", "VSS": "VSS"})), "connections"),
    (dict(ports=PORTS + ["B3"]), "ports"),
    (dict(ports=PORTS + ["VSS"]), "ports"),
    (dict(ports=[]), "ports"),
    (dict(name="t cell"), "name"),
])
def test_compose_refuses(arguments, parameter):
    with pytest.raises(ParameterError) as error:
        compose(**{"name": "t", "parts": parts(), "ports": PORTS, **arguments})
    assert error.value.parameter == parameter
    assert parameter in str(error.value)


def test_floating_wire_is_named():
    entries = renamed(1, connections={**PAIR, "D2": "SPARE"})
    with pytest.raises(ParameterError, match="would float: SPARE$"):
        compose("t", entries, [port for port in PORTS if port != "OUT2"])


def test_unconnected_port_is_named():
    with pytest.raises(ParameterError, match="no part connects B3"):
        compose("t", parts(), PORTS + ["B3"])


def test_two_designs_of_one_name_are_refused():
    other = mirror("t_pair", "nmos", w=2000, l=1000, fingers=2, ratios=(2,))
    entries = parts() + [("TWIN", other, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"})]
    with pytest.raises(ParameterError, match="different subcircuits named t_pair") as error:
        compose("t", entries, PORTS)
    assert error.value.parameter == "parts"


@pytest.mark.parametrize("netlist", [
    "",
    "XM1 A A A A sg13_lv_nmos\n",
    ".subckt c A\n",
    ".subckt c B\n.ends c\n",
])
def test_garbled_part_netlist_is_refused(netlist):
    primitive = case("c", {"A": strap(0)})
    primitive.netlist = netlist
    with pytest.raises(ParameterError) as error:
        alone(primitive)
    assert error.value.parameter == "parts"


def test_part_without_a_pin_is_refused():
    bare = Primitive("c", ["A", "B"], case("c", {"A": strap(0)}).drawing, ".subckt c A B\n.ends c\n")
    with pytest.raises(ParameterError, match="draws no pin for its port B") as error:
        alone(bare)
    assert error.value.parameter == "parts"


def test_empty_part_is_refused():
    with pytest.raises(ParameterError, match="has no shapes") as error:
        alone(Primitive("c", ["A"], Drawing("c"), ".subckt c A\n.ends c\n"))
    assert error.value.parameter == "parts"


# NETLIST
def test_netlist_lists_each_part_once():
    primitive = REFERENCE["lg_compose"]()
    lines = primitive.netlist.splitlines()
    headers = [line for line in lines if line.startswith(".subckt")]
    assert headers == [
        ".subckt lg_compose_mirror IN OUT VSS",
        ".subckt lg_compose_pair G1 G2 D1 D2 S VSS",
        ".subckt lg_compose_caps TOP1 TOP2 B1 B2 VSS",
        ".subckt lg_compose IN1 IN2 OUT1 OUT2 BIAS B1 B2 VSS",
    ]
    top = lines[lines.index(headers[-1]) + 1:]
    assert top == [
        "XTAIL BIAS TAIL VSS lg_compose_mirror",
        "XPAIR IN1 IN2 OUT1 OUT2 TAIL VSS lg_compose_pair",
        "XCAPS IN1 IN2 B1 B2 VSS lg_compose_caps",
        ".ends lg_compose",
    ]


def test_repeated_part_is_written_once():
    entries = parts()
    entries.append(("TAIL2", entries[0][1], {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}))
    primitive = compose("t", entries, PORTS)
    assert primitive.netlist.count(".subckt t_mirror ") == 1
    assert "XTAIL2 BIAS TAIL VSS t_mirror" in primitive.netlist
    layout = primitive.drawing.layout
    assert sorted(cell.name for cell in layout.each_cell()) == ["t", "t_caps", "t_mirror", "t_pair"]
    assert primitive.drawing.cell.child_instances() == 4


# DRAWING
def test_parts_are_instances():
    primitive = REFERENCE["lg_compose"]()
    top = primitive.drawing.cell
    layout = primitive.drawing.layout
    names = [layout.cell(instance.cell_index).name for instance in top.each_inst()]
    assert names == ["lg_compose_mirror", "lg_compose_pair", "lg_compose_caps"]
    for spec in (tech.ACTIV, tech.GATPOLY, tech.MIM):
        assert top.shapes(layout.layer(*spec)).is_empty()
    found = sorted((cell.name, family) for cell, family in matching.marked_cells(layout))
    assert found == [("lg_compose_caps", "caparray"), ("lg_compose_mirror", "mirror"), ("lg_compose_pair", "diffpair")]


def test_parts_stand_in_one_row():
    primitive = REFERENCE["lg_compose"]()
    top = primitive.drawing.cell
    boxes = [instance.bbox() for instance in top.each_inst()]
    assert len({box.bottom for box in boxes}) == 1
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right == composition.PART_GAP


def test_every_port_has_a_metal4_pin():
    primitive = REFERENCE["lg_compose"]()
    assert [pin.net for pin in primitive.drawing.pins] == primitive.ports
    assert {pin.metal for pin in primitive.drawing.pins} == {"Metal4"}
    layer, _ = tech.METAL4
    boxes = own_shapes(primitive, (layer, tech.PIN_DATATYPE))
    texts = primitive.drawing.cell.shapes(primitive.drawing.layout.layer(layer, tech.TEXT_DATATYPE))
    assert sorted(text.text_string for text in texts.each()) == sorted(primitive.ports)
    assert sorted(boxes) == sorted(kdb.Box(*pin.box) for pin in primitive.drawing.pins)


def test_one_track_a_net():
    primitive = REFERENCE["lg_compose"]()
    tracks = own_shapes(primitive, tech.METAL4)
    assert len(tracks) == 9  # eight ports and TAIL
    assert len({box.center().y for box in tracks}) == 9
    assert all(box.height() == tech.MN_WIDTH for box in tracks)
    ys = sorted(box.center().y for box in tracks)
    assert all(b - a == composition.TRACK_PITCH for a, b in zip(ys, ys[1:]))
    assert max(box.top for box in tracks) == -composition.CHANNEL_GAP


@pytest.mark.parametrize("reverse", [False, True])
def test_every_pin_joins_its_track(reverse):
    entries = parts()[::-1] if reverse else parts()
    primitive = compose("t", entries, PORTS)
    layout, top = primitive.drawing.layout, primitive.drawing.cell
    l2n, regions = matching.extract(layout, top)
    found = {}
    for instance in top.each_inst():
        name, part, connections = next(entry for entry in entries if entry[1].name == instance.cell.name)
        for pin in part.drawing.pins:
            centre = instance.cell_inst.trans * kdb.Box(*pin.box).center()
            net = l2n.probe_net(regions[pin.metal.lower()], centre)
            found.setdefault(connections[pin.net], set()).add(net.cluster_id)
    for pin in primitive.drawing.pins:
        net = l2n.probe_net(regions["metal4"], kdb.Box(*pin.box).center())
        assert found[pin.net] == {net.cluster_id}, pin.net
    assert len(found) == 9
    assert len(set().union(*found.values())) == 9


# PIN ACCESS
# The row moves a part's bottom edge to y = 0.
def test_clear_pins_are_reached():
    primitive = alone(case("c", {"A": strap(0), "B": strap(410)}))
    risers = own_shapes(primitive, tech.METAL3)
    assert sorted((box.left, box.right, box.top) for box in risers) == [(0, 200, 2000), (410, 610, 2000)]


def test_pin_with_another_net_below_is_refused():
    blocked = case("c", {"A": strap(0), "B": strap(0, bottom=0, top=500)})
    with pytest.raises(ParameterError, match="pin A of part X") as error:
        alone(blocked)
    assert error.value.parameter == "parts"


def test_own_net_below_a_pin_does_not_block():
    alone(case("c", {"A": strap(0)}, shapes=[("Metal3", (0, 0, 200, 1000))]))


def test_shape_above_a_pin_does_not_block():
    alone(case("c", {"A": strap(0)}, shapes=[("Metal3", (0, 4000, 200, 5000))]))


@pytest.mark.parametrize("width, gap, refused", [
    (200, 210, False),
    (200, 205, True),
    (400, 240, False),
    (400, 235, True),
])
def test_shape_beside_the_way_down(width, gap, refused):
    beside = ("Metal3", (200 + gap, 0, 200 + gap + width, 500))
    primitive = case("c", {"A": strap(0)}, shapes=[beside])
    if refused:
        with pytest.raises(ParameterError, match="cannot be reached"):
            alone(primitive)
    else:
        alone(primitive)


@pytest.mark.parametrize("gap, refused", [(240, False), (235, True)])
def test_wide_pin_keeps_the_wide_space(gap, refused):
    beside = ("Metal3", (400 + gap, 0, 600 + gap, 500))
    primitive = case("c", {"A": strap(0, width=400)}, shapes=[beside])
    if refused:
        with pytest.raises(ParameterError, match="cannot be reached"):
            alone(primitive)
    else:
        alone(primitive)


def test_metal4_pin_is_refused():
    with pytest.raises(ParameterError, match="cross the channel"):
        alone(case("c", {"A": ("Metal4", (0, 1000, 200, 3000))}))


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_lowest_clear_pin_is_used(order):
    boxes = {"low": (0, 1000, 200, 2000), "high": (0, 5000, 200, 6000)}
    drawing = Drawing("c")
    for which in order:
        drawing.box(tech.METAL3, *boxes[which])
        drawing.pin("Metal3", "A", *boxes[which])
    primitive = alone(Primitive("c", ["A"], drawing, ".subckt c A\n.ends c\n"))
    (riser,) = own_shapes(primitive, tech.METAL3)
    assert riser.top == 1000  # the part's bottom edge moves to y = 0


@pytest.mark.parametrize("left, refused", [(1370, False), (1365, True)])
def test_landing_pad_keeps_clear_of_another_riser(left, refused):
    # The TopMetal1 riser lands on a 620 nm Metal5 pad centred at x = 820, which ends at x = 1130 and is wide
    # enough for the 240 nm space.
    pins = {"T": ("TopMetal1", (0, 0, 1640, 2000)), "M": ("Metal5", (left, 0, left + 200, 2000))}
    if refused:
        with pytest.raises(ParameterError, match="come 235 nm apart on Metal5"):
            alone(case("c", pins))
    else:
        alone(case("c", pins))


def test_narrow_pin_gets_a_riser_wide_enough_for_its_via():
    primitive = alone(case("c", {"A": ("Metal1", (0, 1000, 160, 3000))}))
    (riser,) = own_shapes(primitive, tech.METAL1)
    assert riser.width() == tech.VIA_SIZE + 2 * tech.M1_OVER_VIA
    assert len(own_shapes(primitive, tech.VIA1)) == len(own_shapes(primitive, tech.VIA3)) == 1


def test_reference_passes_the_matching_check(tmp_path):
    primitive = REFERENCE["lg_compose"]()
    path = tmp_path / "lg_compose.gds"
    primitive.drawing.layout.write(str(path))
    judged, findings, _ = matching.check_file(path)
    assert judged == 3 and findings == []


# TRACK ORDER AND SHIELDS
@pytest.mark.parametrize("tracks", ["VSS", ["IN1", "NOWHERE"] + PORTS + ["TAIL"], PORTS, [1] + PORTS + ["TAIL"]])
def test_bad_track_order_is_refused(tracks):
    with pytest.raises(ParameterError) as error:
        compose("t", parts(), PORTS, tracks=tracks)
    assert error.value.parameter == "tracks"


def test_tracks_follow_the_given_order():
    order = ["TAIL", "VSS", "IN1", "VSS", "IN2", "VSS"] + [port for port in PORTS if port not in ("IN1", "IN2", "VSS")]
    primitive = compose("t", parts(), PORTS, tracks=order)
    tracks = sorted(own_shapes(primitive, tech.METAL4), key=lambda box: -box.center().y)
    assert len(tracks) == len(order)
    for pin in primitive.drawing.pins:
        first = order.index(pin.net)
        assert (pin.box[1] + pin.box[3]) // 2 == tracks[first].center().y, pin.net


@pytest.mark.parametrize("reverse", [False, True])
def test_shields_join_their_net(reverse):
    entries = parts()[::-1] if reverse else parts()
    order = ["VSS", "IN1", "VSS", "IN2", "VSS"] + [net for net in PORTS + ["TAIL"] if net not in ("IN1", "IN2", "VSS")]
    primitive = compose("t", entries, PORTS, tracks=order)
    layout, top = primitive.drawing.layout, primitive.drawing.cell
    l2n, regions = matching.extract(layout, top)
    tracks = sorted(own_shapes(primitive, tech.METAL4), key=lambda box: -box.center().y)
    shields = [tracks[index] for index, net in enumerate(order) if net == "VSS"]
    clusters = {l2n.probe_net(regions["metal4"], box.center()).cluster_id for box in shields}
    assert len(clusters) == 1
    others = {l2n.probe_net(regions["metal4"], tracks[order.index(net)].center()).cluster_id for net in ("IN1", "IN2")}
    assert clusters.isdisjoint(others) and len(others) == 2
    assert len({(box.left, box.right) for box in shields}) == 1
    assert shields[0].left < 0 and shields[0].right >= max(box.right for box in tracks) - composition.TRACK_LEAST
