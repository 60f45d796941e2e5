import klayout.db as kdb
import pytest

from loupgen import matching, stack as stacking, tech
from loupgen.cells import REFERENCE
from loupgen.errors import ParameterError
from loupgen.primitives import block, caparray, diffpair, guardring, mirror, stack
from test_compose import case

PORTS = ["INP", "INN", "OUT", "BIAS", "VDD", "VSS"]


def parts():
    tail = mirror("s_tail", "nmos", w=2000, l=1000, fingers=4, ratios=(1,))
    pair = diffpair("s_pair", "nmos", w=2000, l=500, fingers=4)
    load = mirror("s_load", "pmos", w=2000, l=1000, fingers=4, ratios=(1,))
    return [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("PAIR", pair, {"G1": "INP", "G2": "INN", "D1": "MIRROR", "D2": "OUT", "S": "TAIL", "VSS": "VSS"}),
        ("LOAD", load, {"IN": "MIRROR", "OUT": "OUT", "VDD": "VDD"}),
    ]


def boxes(primitive, metal, pins=False):
    drawing = primitive.drawing
    layer, _ = tech.METALS[metal]
    spec = (layer, tech.PIN_DATATYPE if pins else 0)
    index = drawing.layout.find_layer(*spec)
    region = kdb.Region() if index is None else kdb.Region(drawing.cell.begin_shapes_rec(index))
    return region


def nets_of(primitive):
    """Nets of the drawn metal from Metal2 up, as sets of pin names, by connectivity alone."""
    drawing = primitive.drawing
    l2n = kdb.LayoutToNetlist(primitive.name, drawing.layout.dbu)
    stackup = ["Metal2", "Metal3", "Metal4"]
    vias = [tech.VIA2, tech.VIA3]
    regions = [kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*tech.METALS[m]))) for m in stackup]
    cuts = [kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*v))) for v in vias]
    for index, region in enumerate(regions):
        l2n.register(region, stackup[index])
        l2n.connect(region)
    for index, cut in enumerate(cuts):
        l2n.register(cut, f"via{index}")
        l2n.connect(cut)
        l2n.connect(regions[index], cut)
        l2n.connect(cut, regions[index + 1])
    l2n.extract_netlist()
    return l2n, regions


# REFERENCE CELL
def test_reference_netlist_places_every_part():
    primitive = stack("s", parts(), PORTS)
    lines = primitive.netlist.splitlines()
    assert f".subckt s {' '.join(PORTS)}" in lines
    assert "XTAIL BIAS TAIL VSS s_tail" in lines
    assert "XPAIR INP INN MIRROR OUT TAIL VSS s_pair" in lines
    assert "XLOAD MIRROR OUT VDD s_load" in lines
    assert primitive.ports == PORTS


def test_only_ports_get_pins():
    primitive = stack("s", parts(), PORTS)
    assert sorted(pin.net for pin in primitive.drawing.pins) == sorted(PORTS)
    assert all(pin.metal == "Metal3" for pin in primitive.drawing.pins)


def test_parts_stand_one_above_another():
    primitive = stack("s", parts(), PORTS)
    placed = sorted(instance.bbox() for instance in primitive.drawing.cell.each_inst())
    placed.sort(key=lambda box: box.bottom)
    assert len(placed) == 3
    assert all(box.left == 0 for box in placed)
    for lower, upper in zip(placed, placed[1:]):
        assert upper.bottom - lower.top == stacking.PART_GAP


def test_every_net_is_one_piece_and_reaches_its_straps():
    primitive = stack("s", parts(), PORTS)
    l2n, regions = nets_of(primitive)
    for pin in primitive.drawing.pins:
        x0, y0, x1, y1 = pin.box
        net = l2n.probe_net(regions[1], kdb.Point((x0 + x1) // 2, (y0 + y1) // 2))
        assert net is not None
        for other in primitive.drawing.pins:
            if other.net == pin.net:
                continue
            ox0, oy0, ox1, oy1 = other.box
            assert l2n.probe_net(regions[1], kdb.Point((ox0 + ox1) // 2, (oy0 + oy1) // 2)).cluster_id != net.cluster_id


def test_internal_net_joins_the_pair_and_the_load():
    primitive = stack("s", parts(), PORTS)
    l2n, regions = nets_of(primitive)
    placed = {instance.cell.name: instance for instance in primitive.drawing.cell.each_inst()}
    ends = []
    for name, port in (("s_pair", "D1"), ("s_load", "IN")):
        part = next(p for _, p, _ in parts() if p.name == name)
        pin = next(pin for pin in part.drawing.pins if pin.net == port)
        x0, y0, x1, y1 = pin.box
        point = kdb.Point((x0 + x1) // 2, (y0 + y1) // 2).to_dtype(1).to_itype(1)
        shifted = placed[name].trans * point
        ends.append(l2n.probe_net(regions[1], shifted).cluster_id)
    assert ends[0] == ends[1]


def test_jogs_keep_their_spacing():
    primitive = stack("s", parts(), PORTS)
    jogs = boxes(primitive, "Metal4")
    assert not jogs.is_empty()
    assert jogs.space_check(tech.MN_SPACE).is_empty()
    assert jogs.width_check(tech.MN_WIDTH).is_empty()
    spines = boxes(primitive, "Metal3") - kdb.Region(
        primitive.drawing.cell.begin_shapes_rec_overlapping(primitive.drawing.layout.layer(*tech.METAL3),
                                                            kdb.Box(0, -10**7, 10**7, 10**7)))
    assert spines.space_check(tech.MN_SPACE).is_empty()


def test_matching_check_passes_on_the_reference_cell(tmp_path):
    primitive = REFERENCE["lg_stack"]()
    gds = tmp_path / "lg_stack.gds"
    primitive.write(gds, tmp_path / "lg_stack.spice")
    judged, findings, _ = matching.check_file(gds)
    assert judged == 3
    assert findings == []


# BAD INPUT
@pytest.mark.parametrize("arguments, parameter", [
    (dict(kit="nokit"), "kit"),
    (dict(name="my stack"), "name"),
    (dict(name=""), "name"),
    (dict(ports=[]), "ports"),
    (dict(ports=PORTS + ["NOWHERE"]), "ports"),
    (dict(parts=[]), "parts"),
])
def test_bad_arguments_are_refused(arguments, parameter):
    given = dict(name="s", parts=parts(), ports=PORTS)
    given.update(arguments)
    with pytest.raises(ParameterError) as error:
        stack(**given)
    assert error.value.parameter == parameter


def test_floating_net_is_refused():
    entries = parts()
    instance, part, connections = entries[2]
    entries[2] = (instance, part, {**connections, "IN": "LOOSE"})
    with pytest.raises(ParameterError, match="float: .*MIRROR|float: .*LOOSE"):
        stack("s", entries, PORTS)


def test_capacitor_array_is_refused():
    caps = caparray("s_caps", {"a": 2, "b": 2}, 5000, {"a": "TA", "b": "TB"})
    entries = parts() + [("CAPS", caps, {"TA": "INP", "TB": "INN", "A": "BIAS", "B": "OUT", "VSS": "VSS"})]
    with pytest.raises(ParameterError, match="stack takes MOS primitives only"):
        stack("s", entries, PORTS)


def test_part_without_metal3_pins_is_refused():
    ring = guardring("s_ring", "ptap", (0, 0, 2000, 2000))
    with pytest.raises(ParameterError, match="no Metal3 pin for its port VSS"):
        stack("s", parts() + [("RING", ring, {"VSS": "VSS"})], PORTS)


def test_part_too_short_for_its_jogs_is_refused():
    pins = {f"P{index}": ("Metal3", (index * 410, 0, index * 410 + 200, 1000)) for index in range(4)}
    short = case("s_short", pins)
    entries = [("A", short, {port: port for port in short.ports}), ("B", short, {port: port for port in short.ports})]
    with pytest.raises(ParameterError, match="too short for the jogs of its 4 ports"):
        stack("s", entries, list(short.ports))


def test_strap_that_cannot_grow_is_refused():
    # P0 and P2 want their jogs at the same height, so P2's strap must grow up towards P1 on its own line.
    pins = {"P0": ("Metal3", (0, 0, 200, 600)), "P1": ("Metal3", (410, 900, 610, 4000)),
            "P2": ("Metal3", (410, 0, 610, 600))}
    crowded = case("s_crowded", pins)
    entries = [("A", crowded, {port: port for port in crowded.ports}),
               ("B", crowded, {port: port for port in crowded.ports})]
    with pytest.raises(ParameterError, match="cannot reach its jog"):
        stack("s", entries, list(crowded.ports))


def test_block_parts_of_both_kinds_stack():
    inverter_n = block("s_invn", "nmos", 1000, 130, [("MN", "OUT", "IN", "VSS", 2)])
    inverter_p = block("s_invp", "pmos", 2000, 130, [("MP", "OUT", "IN", "VDD", 2)])
    primitive = stack("s_inv", [("N", inverter_n, {"OUT": "OUT", "IN": "IN", "VSS": "VSS"}),
                                ("P", inverter_p, {"OUT": "OUT", "IN": "IN", "VDD": "VDD"})],
                      ["IN", "OUT", "VDD", "VSS"])
    assert sorted(pin.net for pin in primitive.drawing.pins) == ["IN", "OUT", "VDD", "VSS"]


# SPINE ORDER
def test_spines_follow_the_order_and_shields_are_joined():
    order = ["VSS", "INP", "VSS", "INN", "VSS", "OUT", "MIRROR", "TAIL", "BIAS", "VDD"]
    primitive = stack("s", parts(), PORTS, spines=order)
    pins = {pin.net: pin.box for pin in primitive.drawing.pins}
    xs = sorted(pins, key=lambda net: -pins[net][0])
    assert xs == [net for net in dict.fromkeys(order) if net in PORTS]
    l2n, regions = nets_of(primitive)
    spines = boxes(primitive, "Metal3")
    vss = l2n.probe_net(regions[1], kdb.Point((pins["VSS"][0] + pins["VSS"][2]) // 2, pins["VSS"][1] + 1))
    centres = [-stacking.SPINE_MARGIN - index * stacking.PITCH for index in (2, 4)]
    shields = [polygon.bbox() for polygon in spines.each() if polygon.bbox().center().x in centres]
    assert len(shields) == 2
    for shield in shields:
        net = l2n.probe_net(regions[1], shield.center())
        assert net.cluster_id == vss.cluster_id


def test_halves_between_shields_see_the_same_neighbours():
    order = ["VSS", "INP", "VSS", "INN", "VSS", "OUT", "MIRROR", "TAIL", "BIAS", "VDD"]
    primitive = stack("s", parts(), PORTS, spines=order)
    pins = {pin.net: pin.box for pin in primitive.drawing.pins}
    assert pins["VSS"][0] - pins["INP"][0] == stacking.PITCH
    assert pins["INP"][0] - pins["INN"][0] == 2 * stacking.PITCH


@pytest.mark.parametrize("spines, message", [
    (["VSS", "INP"], "has no spine"),
    (PORTS + ["MIRROR", "TAIL", "NOWHERE"], "NOWHERE is no net"),
    ("VSS INP", "must be a list"),
])
def test_bad_spine_order_is_refused(spines, message):
    with pytest.raises(ParameterError, match=message) as error:
        stack("s", parts(), PORTS, spines=spines)
    assert error.value.parameter == "spines"


@pytest.mark.parametrize("gap", [999, 1002, "1u", True])
def test_bad_gap_is_refused(gap):
    with pytest.raises(ParameterError) as error:
        stack("s", parts(), PORTS, gap=gap)
    assert error.value.parameter == "gap"


def test_gap_parts_the_parts():
    primitive = stack("s", parts(), PORTS, gap=1000)
    placed = sorted((instance.bbox() for instance in primitive.drawing.cell.each_inst()), key=lambda box: box.bottom)
    assert all(upper.bottom - lower.top == 1000 for lower, upper in zip(placed, placed[1:]))
