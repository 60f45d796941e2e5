import re

import pytest

from mdac import comparator, sizing

BENCH = sizing.ROOT / "mdac" / "benches" / "loop.sp"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parameter(name):
    match = re.search(rf"^\.param {name} = ([0-9.]+)([fpnum]?)\s*$", BENCH.read_text(), re.MULTILINE)
    assert match, f"loop.sp sets no .param {name}"
    return float(match[1]) * SCALE.get(match[2], 1.0)


def units(prefix):
    return len(re.findall(rf"^X{prefix}\d+ \S+ \S+ cap_cmim w={{unit_side}} l={{unit_side}}$", BENCH.read_text(),
                          re.MULTILINE))


# THE BENCH'S NETWORK FOLLOWS THE SIZING
def test_comparator_load_is_the_comparators_own_budget():
    assert parameter("comparator_cap") == pytest.approx(comparator.INPUT_CAP, rel=1e-9, abs=0)


def test_wiring_and_unit_follow_the_sizing():
    assert parameter("wiring_cap") == pytest.approx(sizing.STAGE["wiring"], rel=1e-9, abs=0)
    assert parameter("unit_side") == pytest.approx(sizing.STAGE["unit_side"], rel=1e-9)


@pytest.mark.parametrize("prefix", ["CFP", "CSP", "CFN", "CSN", "CNSP", "CNFP", "CNSN", "CNFN"])
def test_every_capacitor_has_the_sizing_unit_count(prefix):
    assert units(prefix) == sizing.STAGE["units"]


# CC OF THE DEVICE TABLE
# The side of CCP and CCN must give the Cc the sizing works with, within the edge term.
def test_compensation_capacitor_is_the_sizing_cc():
    for name in ("CCP", "CCN"):
        width, length = (float(text[:-1]) * 1e-6 for text in sizing.OTA[name])
        capacitance = sizing.STAGE["mim_area_cap"] * width * length + sizing.STAGE["mim_edge_cap"] * 2 * (
            width + length)
        assert capacitance == pytest.approx(sizing.STAGE["cc"], rel=0.01)
