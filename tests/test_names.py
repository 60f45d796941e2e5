import klayout.db as kdb
import pytest

from loupgen.errors import ParameterError
from loupgen.primitive import Primitive
from loupgen.primitives import block, caparray, compose, diffpair, guardring, mirror, stack, switch

STACK_PORTS = ["INP", "INN", "OUT", "BIAS", "VDD", "VSS"]
COMPOSE_PORTS = ["IN1", "IN2", "OUT1", "OUT2", "BIAS", "B1", "B2", "VSS"]


def stack_parts():
    tail = mirror("n_tail", "nmos", w=2000, l=1000, fingers=4)
    pair = diffpair("n_pair", "nmos", w=2000, l=500, fingers=4)
    load = mirror("n_load", "pmos", w=2000, l=1000, fingers=4)
    return [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("PAIR", pair, {"G1": "INP", "G2": "INN", "D1": "MIRROR", "D2": "OUT", "S": "TAIL", "VSS": "VSS"}),
        ("LOAD", load, {"IN": "MIRROR", "OUT": "OUT", "VDD": "VDD"}),
    ]


def compose_parts():
    tail = mirror("n_mirror", "nmos", w=2000, l=1000, fingers=4)
    pair = diffpair("n_pair", "nmos", w=2000, l=1000, fingers=4)
    caps = caparray("n_caps", {"b1": 2, "b2": 2}, 5000, {"b1": "TOP1", "b2": "TOP2"})
    return [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("PAIR", pair, {"G1": "IN1", "G2": "IN2", "D1": "OUT1", "D2": "OUT2", "S": "TAIL", "VSS": "VSS"}),
        ("CAPS", caps, {"TOP1": "IN1", "TOP2": "IN2", "B1": "B1", "B2": "B2", "VSS": "VSS"}),
    ]


PRIMITIVES = {
    "mirror": lambda name: mirror(name, "nmos", w=2000, l=1000, fingers=2, ratios=(2,)),
    "diffpair": lambda name: diffpair(name, "nmos", w=2000, l=500, fingers=4),
    "caparray": lambda name: caparray(name, {"a": 2, "b": 2}, 5000, {"a": "TOP1", "b": "TOP2"}),
    "block": lambda name: block(name, "pmos", w=2000, l=130, devices=[("MA", "OUT", "IN", "VDD", 2)]),
    "switch": lambda name: switch(name, "nmos", w=2000, l=130, fingers=2),
    "guardring": lambda name: guardring(name, "ptap", (0, 0, 3000, 2000)),
    "compose": lambda name: compose(name, compose_parts(), COMPOSE_PORTS),
    "stack": lambda name: stack(name, stack_parts(), STACK_PORTS),
}
BAD_NAMES = ["", "my caps", "caps-1", "caps.1", "my$caps", "caps\n", "capsé", None, 7]


# CELL NAMES
@pytest.mark.parametrize("primitive", list(PRIMITIVES))
@pytest.mark.parametrize("name", BAD_NAMES)
def test_every_primitive_refuses_a_bad_cell_name(primitive, name):
    with pytest.raises(ParameterError) as error:
        PRIMITIVES[primitive](name)
    assert error.value.parameter == "name"
    assert str(error.value) == f"name: cell name {name!r} must be letters, digits and underscores"


@pytest.mark.parametrize("primitive", list(PRIMITIVES))
def test_every_primitive_keeps_a_good_cell_name(primitive, tmp_path):
    cell = PRIMITIVES[primitive]("_9Cell_x")
    cell.write(tmp_path / "c.gds", tmp_path / "c.spice")
    layout = kdb.Layout()
    layout.read(str(tmp_path / "c.gds"))
    assert layout.top_cell().name == "_9Cell_x"
    assert f".subckt _9Cell_x {' '.join(cell.ports)}" in (tmp_path / "c.spice").read_text().splitlines()


# PORTS OF A PRIMITIVE
@pytest.mark.parametrize("ports, message", [
    (["A", "A"], "port A stands twice"),
    (["A", "a"], "port A and a differ only in case"),
    (["a", "A"], "port a and A differ only in case"),
    (["A", "B C"], "port 'B C' must be letters"),
    (["A", ""], "port '' must be letters"),
])
def test_primitive_refuses_ports(ports, message):
    source = mirror("t", "nmos", w=2000, l=1000, fingers=2, ratios=(2,))
    with pytest.raises(ParameterError, match=message) as error:
        Primitive("t", ports, source.drawing, source.netlist)
    assert error.value.parameter == "ports"


# NETS OF A RING
@pytest.mark.parametrize("net", ["GND A", "gnd-a", 7])
def test_guardring_refuses_a_bad_net(net):
    with pytest.raises(ParameterError) as error:
        guardring("t", "ptap", (0, 0, 3000, 2000), net=net)
    assert error.value.parameter == "net"


def test_guardring_keeps_a_good_net():
    assert guardring("t", "ptap", (0, 0, 3000, 2000), net="GND_A1").ports == ["GND_A1"]
