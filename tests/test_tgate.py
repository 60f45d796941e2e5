import re

import klayout.db as kdb
import pytest

from benchdeck import BenchError, run_bench
from loupgen import cli, stack as stacking, tech
from loupgen.cells import REFERENCE
from loupgen.errors import ParameterError
from loupgen.primitives import switch
from test_benches import BENCHES, CASES, run_case
from test_benchmark import benchmark
from test_stack import nets_of

TGATE = dict(name="t", kind="tgate", w=2000, l=130, fingers=(2, 4))
PORTS = ["A", "B", "GN", "GP", "VDD", "VSS"]


def region(primitive, spec):
    drawing = primitive.drawing
    return kdb.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*spec))).merged()


def parts(primitive):
    """The placed switches by cell name."""
    return {instance.cell.name: instance for instance in primitive.drawing.cell.each_inst()}


# BAD INPUT
@pytest.mark.parametrize("change, parameter", [
    (dict(kit="nokit"), "kit"),
    (dict(w=145), "w"),
    (dict(w=2002), "w"),
    (dict(w=2000.0), "w"),
    (dict(l=125), "l"),
    (dict(l=132), "l"),
    (dict(fingers=0), "fingers"),
    (dict(fingers=1.5), "fingers"),
    (dict(fingers=True), "fingers"),
    (dict(fingers="2"), "fingers"),
    (dict(fingers=(2, 0)), "fingers"),
    (dict(fingers=(0, 2)), "fingers"),
    (dict(fingers=(2, 1.5)), "fingers"),
    (dict(fingers=(2,)), "fingers"),
    (dict(fingers=(2, 4, 4)), "fingers"),
    (dict(dummies="no"), "dummies"),
    (dict(name=""), "name"),
    (dict(name="my gate"), "name"),
    (dict(name="gate$1"), "name"),
])
def test_tgate_refuses(change, parameter):
    with pytest.raises(ParameterError) as error:
        switch(**{**TGATE, **change})
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}: ")


def test_least_counts_are_drawn():
    primitive = switch(**{**TGATE, "fingers": 1})
    counts = re.findall(r"^XMM .* m=(\d+)$", primitive.netlist, re.MULTILINE)
    assert counts == ["1", "1"]


# NETLIST
def test_netlist_joins_both_switches():
    primitive = switch(**TGATE)
    lines = primitive.netlist.splitlines()
    assert f".subckt t {' '.join(PORTS)}" in lines
    assert "XN A B GN VSS t_n" in lines
    assert "XP A B GP VDD t_p" in lines
    assert "XMM B G A VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=2" in lines
    assert "XMM B G A VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=4" in lines
    assert primitive.ports == PORTS


def test_one_count_serves_both_devices():
    primitive = switch(**{**TGATE, "fingers": 3})
    assert re.findall(r"^XMM .* m=(\d+)$", primitive.netlist, re.MULTILINE) == ["3", "3"]


@pytest.mark.parametrize("dummies, count", [(True, 4), (False, 0)])
def test_dummies_reach_both_switches(dummies, count):
    primitive = switch(**TGATE, dummies=dummies)
    assert len(re.findall(r"^XMDUMMY", primitive.netlist, re.MULTILINE)) == count


# DRAWING
def test_nmos_stands_under_pmos():
    primitive = switch(**TGATE)
    placed = parts(primitive)
    assert sorted(placed) == ["t_n", "t_p"]
    lower, upper = placed["t_n"].bbox(), placed["t_p"].bbox()
    assert upper.bottom - lower.top == stacking.PART_GAP
    assert lower.left == upper.left == 0


def test_each_switch_sits_inside_its_own_ring():
    primitive = switch(**TGATE)
    for instance in parts(primitive).values():
        layout, cell = primitive.drawing.layout, instance.cell
        activ = list(kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV))).merged().each())
        ring = max(activ, key=lambda polygon: polygon.bbox().area())
        inside = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
        devices = kdb.Region([polygon for polygon in activ if polygon is not ring])
        assert devices.count() == 1
        assert (devices - inside).is_empty()


def test_only_pmos_is_in_nwell():
    primitive = switch(**TGATE)
    placed = parts(primitive)
    well = region(primitive, tech.NWELL)
    assert not well.is_empty()
    assert (well & kdb.Region(placed["t_n"].bbox())).is_empty()
    assert (well - kdb.Region(placed["t_p"].bbox())).is_empty()


def test_a_and_b_join_both_switches():
    primitive = switch(**TGATE)
    l2n, regions = nets_of(primitive)
    placed = parts(primitive)
    switches = {"t_n": (switch("t_n", "nmos", w=2000, l=130, fingers=2), "GN"),
                "t_p": (switch("t_p", "pmos", w=2000, l=130, fingers=4), "GP")}
    clusters = {}
    for cell, (part, gate) in switches.items():
        for pin in part.drawing.pins:
            x0, y0, x1, y1 = pin.box
            net = l2n.probe_net(regions[1], placed[cell].trans * kdb.Point((x0 + x1) // 2, (y0 + y1) // 2))
            assert net is not None
            clusters.setdefault(gate if pin.net == "G" else pin.net, set()).add(net.cluster_id)
    assert sorted(clusters) == sorted(PORTS)
    assert all(len(ids) == 1 for ids in clusters.values())
    assert len(set.union(*clusters.values())) == len(PORTS)


def test_pins_are_the_ports():
    primitive = switch(**TGATE)
    assert sorted((pin.net, pin.metal) for pin in primitive.drawing.pins) == sorted((net, "Metal3") for net in PORTS)


def test_reference_cell_is_signed_off():
    assert "lg_tgate" in REFERENCE
    config = (BENCHES.parent.parent / "signoff" / "loupgen.toml").read_text()
    assert re.search(r'^cells = \[.*"lg_tgate".*\]$', config, re.MULTILINE)


# ON-RESISTANCE BENCH
# Each stand-in joins A and B through a switch closed by GN high and one closed by GP low, each
# opening to roff. The figure is the parallel of the closed ones.
@pytest.mark.parametrize("case, kohm", [
    ("tgate_15k_30k", 10.0),
    ("tgate_30k_15k", 10.0),
    ("tgate_n_20k_p_open", 20.0),
    ("tgate_n_open_p_20k", 20.0),
    ("tgate_leak_0p8pct", 10.0),
    ("tgate_off_0p8pct", 10.0),
])
def test_on_resistance(case, kohm, tmp_path):
    figures = run_case("tgate", case, tmp_path, ["ron_kohm"])
    assert figures["ron_kohm"] == [pytest.approx(kohm, rel=1e-3)]


# The leak cases lose 0.8 % and 1.2 % of the current from B to VSS; the off cases conduct 0.8 % and
# 1.2 % of the on current with the gates the other way round. The bench accepts under 1 %.
@pytest.mark.parametrize("case", [
    "tgate_leak_1p2pct",
    "tgate_off_1p2pct",
    "tgate_gates_swapped",
    "tgate_open",
    "tgate_wrong_ports",
    "tgate_missing",
])
def test_garbled_cell_fails(case, tmp_path):
    with pytest.raises(BenchError):
        run_case("tgate", case, tmp_path, ["ron_kohm"])
    assert not re.search(r"^ron_kohm\s*=", (tmp_path / "run.log").read_text(), re.MULTILINE)


# SECOND SIMULATION
# The kit's devices of lg_tgate, each on its own at mid-rail, and their parallel, against the figure
# printed by signoff sim signoff/loupgen.toml tgate --corner tt on the extracted layout.
TGATE_RON_TT_KOHM = 1.2115


def devices_alone(folder):
    figures = run_bench(CASES / "tgate_devices.sp", "", folder, ["nmos_kohm", "pmos_kohm", "parallel_kohm"])
    return {name: value for name, (value,) in figures.items()}


def test_extracted_figure_is_the_parallel_of_the_devices(tmp_path):
    alone = devices_alone(tmp_path)
    assert alone["parallel_kohm"] == pytest.approx(
        alone["nmos_kohm"] * alone["pmos_kohm"] / (alone["nmos_kohm"] + alone["pmos_kohm"]), rel=1e-4)

    # Wiring adds a few percent; one device missing would add 100 %.
    assert 1.0 < TGATE_RON_TT_KOHM / alone["parallel_kohm"] < 1.1


def test_drawn_netlist_gives_the_parallel_of_the_devices(tmp_path):
    primitive = REFERENCE["lg_tgate"]()
    (tmp_path / "alone").mkdir()
    (tmp_path / "cell").mkdir()
    alone = devices_alone(tmp_path / "alone")
    figures = run_bench(BENCHES / "tgate.sp", primitive.netlist, tmp_path / "cell", ["ron_kohm"])
    assert figures["ron_kohm"] == [pytest.approx(alone["parallel_kohm"], rel=1e-3)]


def test_benchmark_plans_both_switches(tmp_path):
    assert cli.main(["build", "lg_tgate", "--out", str(tmp_path)]) == 0
    plan, _ = benchmark.finger_plan(tmp_path / "spice", ["lg_tgate"])
    assert sorted(plan["lg_tgate"]) == [("nmos", "2u", "0.13u", 4), ("pmos", "2u", "0.13u", 6)]
