import re

import pytest

from xschem_netlist import netlist_with_xschem

from mdac import comparator, sizing
from mdac.xschem import draw_comp

SCHEMATIC = sizing.ROOT / "mdac" / "xschem" / "mdac_comp.sch"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(ValueError):
    pass


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if match is None:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parameters(fields):
    pairs = [field.split("=", 1) for field in fields]
    if any(not key or not text for key, text in pairs):
        raise NetlistError(f"garbled parameters: {' '.join(fields)}")
    return {key.lower(): value(text) for key, text in pairs}


# NETLIST PARSER
# Every line must be a comment, the one .subckt, a device of it or its .ends. Anything else is refused,
# so a truncated or garbled netlist never passes as one with fewer devices.

def read_netlist(path):
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    name, ports, devices, ended = None, None, {}, False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if ended:
            raise NetlistError(f"line {number} follows .ends: {line!r}")
        if keyword == ".subckt" and ports is None and len(fields) >= 2:
            name, ports = fields[1].lower(), [port.upper() for port in fields[2:]]
        elif keyword == ".ends" and ports is not None:
            ended = True
        elif keyword.startswith("x") and ports is not None:
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2 or fields[1:len(positional) + 1] != positional:
                raise NetlistError(f"line {number} is not a device with pins, model and parameters: {line!r}")
            device = keyword.upper()
            if device in devices:
                raise NetlistError(f"{device} appears twice")
            devices[device] = (positional[-1].lower(), [pin.upper() for pin in positional[:-1]],
                               parameters(fields[len(positional) + 1:]))
        else:
            raise NetlistError(f"line {number} is not understood: {line!r}")
    if not ended:
        raise NetlistError(f"{path} holds no complete subcircuit")
    return name, ports, devices


def expected_devices():
    return {f"X{name}".upper(): (model, [pin.upper() for pin in pins], parameters(size.split()))
            for name, model, pins, size in comparator.devices()}


def differences(drawn):
    wanted = expected_devices()
    problems = [f"{name} is missing" for name in wanted if name not in drawn]
    problems += [f"{name} is not in comparator.devices()" for name in drawn if name not in wanted]
    for name in sorted(set(drawn) & set(wanted)):
        model, pins, sizes = drawn[name]
        if model != wanted[name][0]:
            problems.append(f"{name} is drawn as {model}, the table gives {wanted[name][0]}")
        if pins != wanted[name][1]:
            problems.append(f"{name} is drawn on {' '.join(pins)}, the table gives {' '.join(wanted[name][1])}")
        if sorted(sizes) != sorted(wanted[name][2]) or any(
                sizes[key] != pytest.approx(wanted[name][2][key], rel=1e-9, abs=0) for key in sizes):
            problems.append(f"{name} is drawn with {sizes}, the table gives {wanted[name][2]}")
    return problems


# NETLIST FROM XSCHEM
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_with_xschem(SCHEMATIC, tmp_path_factory.mktemp("netlist"))


def test_port_order_is_the_interface(netlist):
    name, ports, _ = read_netlist(netlist)
    assert name == "mdac_comp"
    assert ports == [port.upper() for port in comparator.PORTS]


def test_every_device_matches_the_table(netlist):
    problems = differences(read_netlist(netlist)[2])
    assert not problems, "\n".join(problems)


def test_schematic_and_symbol_are_current():
    assert SCHEMATIC.read_text() == draw_comp.schematic(), "rerun mdac/xschem/draw_comp.py"
    assert SCHEMATIC.with_suffix(".sym").read_text() == draw_comp.symbol(), "rerun mdac/xschem/draw_comp.py"


# CHECKER CASES

def edited(netlist, folder, pattern, replacement):
    text, count = re.subn(pattern, replacement, netlist.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern} matched {count} lines"
    path = folder / "mdac_comp.spice"
    path.write_text(text)
    return read_netlist(path)[2]


def test_nets_and_names_are_case_insensitive(netlist, tmp_path):
    path = tmp_path / "mdac_comp.spice"
    path.write_text(netlist.read_text().lower())
    name, ports, devices = read_netlist(path)
    assert (name, ports) == ("mdac_comp", comparator.PORTS)
    assert differences(devices) == []


@pytest.mark.parametrize("pattern, replacement, device", [
    (r"^(XM1 .* m=)4$", r"\g<1>5", "XM1"),  # one finger more
    (r"^(XMTAIL .* m=)12$", r"\g<1>11", "XMTAIL"),  # one finger fewer
    (r"^(XMK4P .* w=)4u", r"\g<1>4.000001u", "XMK4P"),  # just above
    (r"^(XMK4N .* w=)2u", r"\g<1>1.999999u", "XMK4N"),  # just below
    (r"^(XM3 .* l=)0.2u", r"\g<1>0.13u", "XM3"),
    (r"^(XMUP .*) ng=1", r"\g<1> ng=2", "XMUP"),
    (r"^(XCCREFP .* w=)2.53u", r"\g<1>2.63u", "XCCREFP"),
    (r"^XM3 LP LN XP", "XM3 XP LN LP", "XM3"),  # drain and source swapped
    (r"^XM4 LN LP XN", "XM4 LP LN XN", "XM4"),  # drain and gate swapped
    (r"^XCCINN TN BIN", "XCCINN BIN TN", "XCCINN"),  # plates swapped
    (r"^(XMK1N .*) sg13_lv_nmos", r"\g<1> sg13_lv_pmos", "XMK1N"),
])
def test_a_changed_device_is_caught(netlist, tmp_path, pattern, replacement, device):
    problems = differences(edited(netlist, tmp_path, pattern, replacement))
    assert len(problems) == 1 and problems[0].startswith(device + " "), problems


def test_missing_and_extra_devices_are_caught(netlist, tmp_path):
    devices = edited(netlist, tmp_path, r"^XMPRN .*\n", "XMEXTRA a b c d sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")
    assert differences(devices) == ["XMPRN is missing", "XMEXTRA is not in comparator.devices()"]


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],  # cut in the middle of a line
    lambda text: text.replace(".ends", ""),
    lambda text: "",
    lambda text: text.replace(" w=4u ", " w=4x ", 1),
    lambda text: text.replace(" m=8", " m=", 1),
    lambda text: text.replace("XM1 XP TP TAIL VSS sg13_lv_nmos w=4u", "XM1 XP TP TAIL VSS w=4u sg13_lv_nmos", 1),
    lambda text: text.replace("XM1 ", "XM1\n", 1),
    lambda text: text.replace("XM2 ", "RM2 ", 1),
    lambda text: text + text,
    lambda text: text + ".end\n",
    lambda text: text.replace("XM2 ", "XM1 ", 1),
])
def test_a_garbled_netlist_is_refused(netlist, tmp_path, garble):
    path = tmp_path / "mdac_comp.spice"
    path.write_text(garble(netlist.read_text()))
    with pytest.raises(NetlistError):
        read_netlist(path)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(NetlistError):
        read_netlist(tmp_path / "mdac_comp.spice")


# GENERATOR REFUSALS

def test_generator_refuses_a_size_the_symbol_would_drop(monkeypatch):
    table = comparator.devices()
    name, model, pins, size = table[-1]
    monkeypatch.setattr(comparator, "devices", lambda: table[:-1] + [(name, model, pins, size + " nf=2")])
    with pytest.raises(SystemExit, match=name):
        draw_comp.schematic()
    monkeypatch.setattr(comparator, "devices", lambda: table[:-1] + [(name, model, pins, size.replace(" ng=1", ""))])
    with pytest.raises(SystemExit, match=name):
        draw_comp.schematic()


def test_generator_refuses_a_port_without_direction(monkeypatch):
    monkeypatch.setattr(comparator, "PORTS", comparator.PORTS + ["SPARE"])
    with pytest.raises(SystemExit, match="SPARE"):
        draw_comp.schematic()
    with pytest.raises(SystemExit, match="SPARE"):
        draw_comp.symbol()


def test_generator_refuses_a_block_in_no_group(monkeypatch):
    spare = comparator.Block("spare", "nmos", 1000, 130, [("MSPARE", "A", "B", "VSS", 1)])
    monkeypatch.setattr(comparator, "BLOCKS", comparator.BLOCKS + [spare])
    with pytest.raises(SystemExit, match="MSPARE"):
        draw_comp.schematic()


def test_generator_refuses_a_model_without_symbol(monkeypatch):
    table = comparator.devices()
    name, _, pins, size = table[0]
    monkeypatch.setattr(comparator, "devices", lambda: [(name, "sg13_hv_nmos", pins, size)] + table[1:])
    with pytest.raises(SystemExit, match=name):
        draw_comp.schematic()
