import re
from collections import Counter, defaultdict

import pytest

from xschem_netlist import netlist_with_xschem

from loupgen import matching
from mdac import ota_layout, sizing

SCHEMATIC = sizing.ROOT / "mdac" / "xschem" / "mdac_ota.sch"
SCALE = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(text):
    match = re.fullmatch(r"([0-9.]+)([unpf]?)", text.lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def subcircuits(text):
    """Each subcircuit as (ports, element lines), by name."""
    found, current = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            current = found[fields[1]] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None and fields[0][0] in "Xx":
            current[1].append(fields)
    return found


def flat(text, top):
    """Kit devices of top as (name, model, nets, sizes), inner nets named by their instance path."""
    cells = subcircuits(text)
    devices = []

    def walk(name, nets, prefix):
        ports, elements = cells[name]
        outer = dict(zip(ports, nets))
        for fields in elements:
            nodes = [field for field in fields[1:] if "=" not in field]
            model, nodes = nodes[-1], [outer.get(node, prefix + node) for node in nodes[:-1]]
            if model in cells:
                walk(model, nodes, f"{prefix}{fields[0]}/")
            else:
                sizes = dict(field.split("=", 1) for field in fields if "=" in field)
                devices.append((prefix + fields[0], model, nodes, sizes))

    walk(top, cells[top][0], "")
    return devices


def local(nodes):
    """Nets under their own names; the op amp's stacks keep the schematic's names for their inner nets, and the
    negative half, drawn as the positive one, takes the negative side's name for its inner net."""
    names = []
    for node in nodes:
        *path, net = node.split("/")
        if "Xhalfn" in path:
            net = ota_layout.INNER_NEGATIVE.get(net, net)
        names.append(net)
    return names


def mos(devices):
    """Total finger width of each MOS connection, dummies (no channel between two nets) left out."""
    total = Counter()
    for _, model, nodes, sizes in devices:
        if not model.endswith("mos"):
            continue
        drain, gate, source, body = local(nodes)
        if drain != source:
            key = (model, tuple(sorted((drain, source))), gate, body, value(sizes["l"]))
            total[key] += round(value(sizes["w"]) * int(sizes.get("m", "1")) * 1e9)
    return total


def capacitors(devices):
    total = defaultdict(float)
    for _, model, nodes, sizes in (device for device in devices if device[1] == "cap_cmim"):
        top, bottom = local(nodes)
        if top != bottom:
            total[top, bottom] += value(sizes["w"]) * value(sizes["l"]) * int(sizes.get("m", "1")) * 1e12
    return dict(total)


def resistors(devices):
    """Each chain of rppd segments as (its two ends, width, total length), the shorted dummies left out."""
    segments = [(local(nodes[:2]), value(sizes["w"]), value(sizes["l"])) for _, model, nodes, sizes in devices
                if model == "rppd" and nodes[0] != nodes[1]]
    degree = Counter(node for (ends, _, _) in segments for node in ends)
    chains = []
    left = list(segments)
    while left:
        (ends, w, l), *left = left
        chain, length = list(ends), l
        grown = True
        while grown:
            grown = False
            for segment in list(left):
                (a, b), _, more = segment
                for end in (0, -1):
                    if degree[chain[end]] == 2 and chain[end] in (a, b):
                        chain.insert(0 if end == 0 else len(chain), b if chain[end] == a else a)
                        length += more
                        left.remove(segment)
                        grown = True
                        break
        chains.append((tuple(sorted((chain[0], chain[-1]))), round(w * 1e9), round(length * 1e9)))
    return sorted(chains)


@pytest.fixture(scope="module")
def drawn():
    return ota_layout.ota()


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return netlist_with_xschem(SCHEMATIC, tmp_path_factory.mktemp("netlist")).read_text()


def test_ports_are_the_schematics(drawn, schematic):
    (header,) = [line for line in schematic.splitlines() if line.startswith(".subckt mdac_ota ")]
    assert drawn.ports == header.split()[2:] == ota_layout.PORTS
    assert drawn.netlist.splitlines()[-1] == ".ends mdac_ota"
    pins = {pin.net for pin in drawn.drawing.pins}
    assert pins == set(ota_layout.PORTS)


def test_mos_devices_are_the_tables(drawn, schematic):
    assert mos(flat(drawn.netlist, "mdac_ota")) == mos(flat(schematic, "mdac_ota"))


def test_capacitors_have_the_tables_area(drawn, schematic):
    layout, wanted = capacitors(flat(drawn.netlist, "mdac_ota")), capacitors(flat(schematic, "mdac_ota"))
    assert set(layout) == set(wanted)
    for plates, area in wanted.items():
        assert layout[plates] == pytest.approx(area, rel=3e-3), plates


def test_resistors_have_the_tables_length(drawn, schematic):
    assert resistors(flat(drawn.netlist, "mdac_ota")) == resistors(flat(schematic, "mdac_ota"))


def test_a_changed_device_is_seen(schematic):
    changed = schematic.replace("XMT st vbp VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 m=96",
                                "XMT st vbp VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 m=94")
    assert changed != schematic
    assert mos(flat(changed, "mdac_ota")) != mos(flat(schematic, "mdac_ota"))
    shorter = schematic.replace("XRCAS VDD ycas VSS rppd w=0.5u l=51.6u", "XRCAS VDD ycas VSS rppd w=0.5u l=51u")
    assert shorter != schematic
    assert resistors(flat(shorter, "mdac_ota")) != resistors(flat(schematic, "mdac_ota"))


def test_loupgen_check_passes(drawn, tmp_path, capsys):
    gds = tmp_path / "mdac_ota.gds"
    drawn.write(gds, tmp_path / "mdac_ota.spice")
    assert matching.run([str(gds)]) == 0
    summary = capsys.readouterr().out.splitlines()[-1]
    assert re.fullmatch(r"checked 1 file, (\d+) groups judged, 0 violations", summary)
    assert int(summary.split()[3]) >= 9  # the pair, the mirror, three arrays and four resistors
