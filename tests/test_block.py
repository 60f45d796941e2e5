import re
from pathlib import Path

import klayout.db as kdb
import pytest

from loupgen import blocks, cli, matching, tech
from loupgen.cells import REFERENCE
from loupgen.errors import ParameterError
from loupgen.primitives import block, switch

ROOT = Path(__file__).parent.parent
DEVICES = [("MA", "OUTA", "IN", "VDD", 2), ("MB", "OUTB", "OUTA", "VDD", 3), ("MC", "VDD", "IN", "OUTB", 1)]
BLOCK = dict(name="t", kind="pmos", w=2000, l=130, devices=DEVICES)
SWITCH = dict(name="t", kind="nmos", w=2000, l=130, fingers=4)


def region(primitive, spec):
    drawing = primitive.drawing
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*spec))).merged()


def device_lines(primitive):
    return [line.split() for line in primitive.netlist.splitlines() if line.startswith("XM")]


def fingers(fields):
    return int(re.search(r"m=(\d+)", " ".join(fields)).group(1))


# BAD INPUT
@pytest.mark.parametrize("change, parameter", [
    (dict(kit="nokit"), "kit"),
    (dict(w=100), "w"),
    (dict(w=2002), "w"),
    (dict(l=120), "l"),
    (dict(l=130.0), "l"),
    (dict(kind="bjt"), "kind"),
    (dict(devices=[]), "devices"),
    (dict(devices=None), "devices"),
    (dict(devices=[("MA", "D", "G", "S")]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", 1, 1)]), "devices"),
    (dict(devices=["MA D G S 1"]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", 0)]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", 1.5)]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", "2")]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", True)]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", 1), ("MA", "D", "G", "S", 2)]), "devices"),
    (dict(devices=[("MA", "D", "G", "S", 1), ("ma", "D", "G", "S", 2)]), "devices"),
    (dict(devices=[("dummy", "D", "G", "S", 1)]), "devices"),
    (dict(devices=[("DUMMY0", "D", "G", "S", 1)]), "devices"),
    (dict(devices=[("", "D", "G", "S", 1)]), "devices"),
    (dict(devices=[("MA", "", "G", "S", 1)]), "devices"),
    (dict(devices=[("MA", "D", None, "S", 1)]), "devices"),
    (dict(devices=[("MA", "D", "G", 3, 1)]), "devices"),
    (dict(devices=[("MA", "D", "G", "S S", 1)]), "devices"),
    (dict(devices=[("M-A", "D", "G", "S", 1)]), "devices"),
    (dict(devices=[("MA", "D$1", "G", "S", 1)]), "devices"),
    (dict(devices=[("MA", "OUT", "IN", "VDD", 1), ("MB", "out", "IN", "VDD", 1)]), "devices"),
    (dict(devices=[("MA", "out", "IN", "VDD", 1), ("MB", "OUT", "IN", "VDD", 1)]), "devices"),
    (dict(devices=[("MA", "OUT", "IN", "vdd", 1)]), "devices"),
    (dict(name="my block"), "name"),
])
def test_block_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        block(**{**BLOCK, **change})
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}: ")


@pytest.mark.parametrize("change, parameter", [
    (dict(kit="nokit"), "kit"),
    (dict(kind="cmos"), "kind"),
    (dict(w=145), "w"),
    (dict(l=125), "l"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=1.5), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(dummies="no"), "dummies"),
    (dict(dummies=0), "dummies"),
    (dict(name=""), "name"),
])
def test_switch_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        switch(**{**SWITCH, **change})
    assert error.value.parameter == parameter


def test_least_counts_are_drawn():
    assert fingers(device_lines(switch(**{**SWITCH, "fingers": 1}))[0]) == 1
    assert fingers(device_lines(block(**{**BLOCK, "devices": [("M", "D", "G", "S", 1)]}))[0]) == 1


# ROW
def test_segment_starts_with_source():
    segment = blocks.segment(("M", "D", "G", "S", 3), "VSS", dummies=True)
    assert segment.columns == ["S", "S", "D", "S", "D", "D"]
    assert segment.gates == ["VSS", "G", "G", "G", "VSS"]
    assert segment.devices == ["dummy", "M", "M", "M", "dummy"]
    bare = blocks.segment(("M", "D", "G", "S", 2), "VSS", dummies=False)
    assert (bare.columns, bare.gates) == (["S", "D", "S"], ["G", "G"])


def test_each_device_has_its_own_diffusion():
    primitive = block(**BLOCK)
    activ = sorted(region(primitive, tech.ACTIV).each(), key=lambda polygon: polygon.bbox().area())
    segments = activ[:-1]  # the largest is the ring
    assert len(segments) == len(DEVICES)
    channels = sorted(primitive.drawing.channels, key=lambda channel: channel[1])
    names = [channel[0] for channel in channels]
    assert names == ["dummy", "MA", "MA", "dummy", "dummy", "MB", "MB", "MB", "dummy", "dummy", "MC", "dummy"]


# NETLIST AGAINST DRAWING
def test_device_lines_match_devices():
    primitive = block(**BLOCK)
    lines = {fields[0]: fields for fields in device_lines(primitive) if not fields[0].startswith("XMDUMMY")}
    assert list(lines) == ["XMMA", "XMMB", "XMMC"]
    for name, drain, gate, source, count in DEVICES:
        fields = lines[f"XM{name}"]
        assert fields[1:5] == [drain, gate, source, "VDD"]
        assert fields[5] == tech.MODELS["pmos"]
        assert "ng=1" in fields and fingers(fields) == count
    drawn = sum(1 for channel in primitive.drawing.channels if channel[0] != "dummy")
    assert drawn == sum(device[4] for device in DEVICES)


@pytest.mark.parametrize("dummies, count", [(True, 2), (False, 0)])
def test_switch_dummies(dummies, count):
    primitive = switch(**SWITCH, dummies=dummies)
    lines = device_lines(primitive)
    assert lines[0][:5] == ["XMM", "B", "G", "A", "VSS"] and fingers(lines[0]) == 4
    dummy_lines = [fields for fields in lines if fields[0].startswith("XMDUMMY")]
    assert len(dummy_lines) == count
    for drain, gate, source, body in (fields[1:5] for fields in dummy_lines):
        assert drain == source == "A" and gate == body == "VSS"
    assert len(primitive.drawing.channels) == 4 + count


def test_block_dummies_are_tied_off():
    dummy_lines = [fields for fields in device_lines(block(**BLOCK)) if fields[0].startswith("XMDUMMY")]
    for drain, gate, source, body in (fields[1:5] for fields in dummy_lines):
        assert drain == source and gate == body == "VDD"

    # A segment ends on its source after an even finger count and on its drain after an odd one.
    ends = [net for _, drain, _, source, count in DEVICES for net in (source, drain if count % 2 else source)]
    assert [fields[1] for fields in dummy_lines] == ends == ["VDD", "VDD", "VDD", "OUTB", "OUTB", "VDD"]


def test_switch_without_dummies_is_shorter():
    with_ends = switch(**SWITCH).drawing.bbox().width()
    without = switch(**SWITCH, dummies=False).drawing.bbox().width()
    assert with_ends - without == 2 * (SWITCH["l"] + 380)


# PORTS
@pytest.mark.parametrize("primitive, ports", [
    (lambda: block(**BLOCK), ["OUTA", "IN", "OUTB", "VDD"]),
    (lambda: block(**{**BLOCK, "devices": [("M", "VDD", "A", "B", 1)]}), ["A", "B", "VDD"]),
    (lambda: block(**{**BLOCK, "kind": "nmos", "devices": [("M", "X", "Y", "X", 2)]}), ["X", "Y", "VSS"]),
    (lambda: switch(**SWITCH), ["A", "B", "G", "VSS"]),
    (lambda: switch(**{**SWITCH, "kind": "pmos"}), ["A", "B", "G", "VDD"]),
    (lambda: switch(**SWITCH, dummies=False), ["A", "B", "G", "VSS"]),
])
def test_ports_have_pins(primitive, ports):
    primitive = primitive()
    assert primitive.ports == ports
    assert primitive.netlist.splitlines()[0].split()[2:] == ports
    assert sorted((pin.net, pin.metal) for pin in primitive.drawing.pins) == sorted((net, "Metal3") for net in ports)


@pytest.mark.parametrize("dummies", [True, False])
def test_body_pin_reaches_the_ring(dummies):
    primitive = switch(**SWITCH, dummies=dummies)
    layout, cell = primitive.drawing.layout, primitive.drawing.cell
    l2n, regions = matching.extract(layout, cell)
    texts = cell.shapes(layout.layer(tech.METAL3[0], tech.TEXT_DATATYPE))
    (pin,) = [text.text.trans.disp for text in texts.each() if text.text.string == "VSS"]
    ring = max(region(primitive, tech.ACTIV).each(), key=lambda polygon: polygon.bbox().area()).bbox()
    corner = kdb.Point(ring.left + 200, ring.bottom + 200)
    strap = l2n.probe_net(regions["metal3"], pin)
    tap = l2n.probe_net(regions["sd"], corner)
    assert strap is not None and tap is not None
    assert strap.cluster_id == tap.cluster_id


# MATCHING MARKER
def marked(primitive):
    layout = primitive.drawing.layout
    return [shape for index in layout.layer_indexes()
            for shape in primitive.drawing.cell.shapes(index).each(kdb.Shapes.SAllWithProperties)
            if shape.property(tech.MARK) is not None]


def test_block_and_switch_carry_no_marker():
    assert not marked(block(**BLOCK))
    assert not marked(switch(**SWITCH))


def test_check_refuses_an_unmarked_block(tmp_path, capsys):
    gds = tmp_path / "t.gds"
    block(**BLOCK).write(gds, tmp_path / "t.spice")
    assert cli.main(["check", str(gds)]) == 2
    assert "no matched group" in capsys.readouterr().err


def test_make_check_lists_exactly_the_marked_cells(tmp_path):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    marked_cells = set()
    for name in REFERENCE:
        layout = matching.read(tmp_path / "gds" / f"{name}.gds")
        if matching.marked_cells(layout):
            marked_cells.add(name)
    (line,) = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("MATCHED :=")]
    assert set(line.split(":=")[1].split()) == marked_cells
    assert {"lg_switch", "lg_block"}.isdisjoint(marked_cells)


# BUILD
def test_build_writes_block_and_switch(tmp_path):
    assert cli.main(["build", "lg_switch", "lg_block", "--out", str(tmp_path)]) == 0
    for name in ("lg_switch", "lg_block"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "spice" / f"{name}.spice").read_text().startswith(f".subckt {name} ")


# OWN BODY
def test_pmos_block_may_tie_its_well_to_a_net():
    primitive = block("t", "pmos", 2000, 500, [("MR", "OUT", "OUT", "SRC", 2)], body="SRC")
    assert primitive.ports == ["OUT", "SRC"]
    lines = device_lines(primitive)
    assert lines[0][1:5] == ["OUT", "OUT", "SRC", "SRC"]
    assert all(fields[4] == "SRC" for fields in lines)
    assert "VDD" not in primitive.netlist


@pytest.mark.parametrize("kind, body", [("pmos", "ELSEWHERE"), ("nmos", "SRC"), ("nmos", "VDD")])
def test_block_refuses_a_body_off_its_nets(kind, body):
    with pytest.raises(ParameterError) as error:
        block("t", kind, 2000, 500, [("MR", "OUT", "OUT", "SRC", 2)], body=body)
    assert error.value.parameter == "body"


def test_rail_as_body_draws_the_default_block():
    assert block(**BLOCK, body="VDD").netlist == block(**BLOCK).netlist


# TRANSMISSION GATE WIDTHS
def test_tgate_takes_a_width_for_each_device():
    primitive = switch("t", "tgate", (500, 1000), 130, 1, dummies=False)
    widths = {fields[5]: fields[6] for fields in device_lines(primitive)}
    assert widths == {"sg13_lv_nmos": "w=0.5u", "sg13_lv_pmos": "w=1u"}


@pytest.mark.parametrize("w", [(500,), (500, 1000, 1000), (500, 145)])
def test_tgate_refuses_a_bad_width_pair(w):
    with pytest.raises(ParameterError) as error:
        switch("t", "tgate", w, 130, 1)
    assert error.value.parameter == "w"
