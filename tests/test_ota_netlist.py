import re

import pytest

from xschem_netlist import netlist_with_xschem

from mdac import sizing

SCHEMATIC = sizing.ROOT / "mdac" / "xschem" / "mdac_ota.sch"
PORTS = ["VINP", "VINN", "VOUTP", "VOUTN", "SENSEP", "SENSEN", "VCM", "VCMI", "IBIAS", "PH1", "VDD", "VSS"]
SWITCHES = [f"S{number}{side}{kind}" for number in range(1, 5) for side in "PN" for kind in "NP"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def expected_devices():
    table = {name: entry for name, entry in sizing.OTA.items() if not name.startswith("CMFB_SWITCH_")}
    for name in SWITCHES:
        table[name] = sizing.OTA["CMFB_SWITCH_N" if name.endswith("N") else "CMFB_SWITCH_P"]
    return {f"X{name}": (value(entry[0]), value(entry[1]), entry[2] if len(entry) == 3 else 1)
            for name, entry in table.items()}


# NETLIST FROM XSCHEM
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return netlist_with_xschem(SCHEMATIC, tmp_path_factory.mktemp("netlist"))


def instances(path):
    devices = {}
    for line in path.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        assert fields[0] not in devices, f"{fields[0]} appears twice"
        devices[fields[0]] = (value(parameters.get("w", "0")), value(parameters.get("l", "0")),
                              int(parameters.get("m", "1")))
    return devices


def differences(drawn):
    wanted = expected_devices()
    problems = [f"{name} is missing" for name in wanted if name not in drawn]
    problems += [f"{name} is not in sizing.OTA" for name in drawn if name not in wanted]
    for name in sorted(set(drawn) & set(wanted)):
        if drawn[name][2] != wanted[name][2] or any(
                drawn[name][index] != pytest.approx(wanted[name][index], rel=1e-9) for index in (0, 1)):
            problems.append(f"{name} is drawn w, l, m = {drawn[name]}, the table gives {wanted[name]}")
    return problems


def test_every_device_matches_the_sizing_table(netlist):
    problems = differences(instances(netlist))
    assert not problems, "\n".join(problems)


def test_port_order_is_the_interface(netlist):
    lines = [line.split() for line in netlist.read_text().splitlines() if line.lower().startswith(".subckt")]
    assert len(lines) == 1
    assert lines[0][1] == "mdac_ota"
    assert lines[0][2:] == PORTS


def test_changed_missing_and_extra_devices_are_caught(netlist, tmp_path):
    text = netlist.read_text()
    changed = tmp_path / "mdac_ota.spice"
    changed.write_text(re.sub(r"^(XM2LP\b.*\bm=)(\d+)", lambda match: match[1] + str(int(match[2]) + 1), text,
                              flags=re.MULTILINE))
    assert differences(instances(changed)) == [differences_of("XM2LP", instances(changed))]
    changed.write_text(re.sub(r"^XS3NP\b.*\n", "", text, flags=re.MULTILINE)
                       + "XMEXTRA a b c d sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n")
    assert differences(instances(changed)) == ["XS3NP is missing", "XMEXTRA is not in sizing.OTA"]


def differences_of(name, drawn):
    return f"{name} is drawn w, l, m = {drawn[name]}, the table gives {expected_devices()[name]}"


# HEADROOM RUN ON THE FRESH NETLIST

def test_headroom_run(netlist, tmp_path):
    row = sizing.run_headroom("ss", 125, 0, tmp_path / "headroom", netlist)
    assert 40 < row["swing_gain_db"] <= row["dc_gain_db"] < 140
    assert row["device"] in sizing.HEADROOM_DEVICES
    assert (tmp_path / "headroom" / "run.log").is_file()
