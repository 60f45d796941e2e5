import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from loupgen import cli, matching

CASES = Path(__file__).parent / "cases" / "matching"
sys.path.insert(0, str(CASES))
import drawings  # noqa: E402

RULES = ("guard ring", "dummy", "array centroid", "pair centroid")
ARRAY = """
dddddd
dABBAd
dBCCBd
dBCCBd
dABBAd
dddddd
"""
FINE_PITCH = 380  # 1% of it is 3.8 nm, within reach of the 5 nm shifts the dummy rule allows
FINE_UNIT = 240


def check(capsys, *paths):
    status = cli.main(["check", *map(str, paths)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def findings(out, rule):
    return [line for line in out.splitlines() if f": {rule}: " in line]


def only(out, rule):
    """Lines of the rule, after asserting that no other rule reported."""
    for other in RULES:
        if other != rule:
            assert not findings(out, other), out
    return findings(out, rule)


def worst(out):
    (line,) = [line for line in out.splitlines() if ": worst " in line]
    return float(re.search(r"is ([0-9.]+)% of", line).group(1)), line


def fine_array(tmp_path, shifts):
    layout = drawings.array(ARRAY, pitch=FINE_PITCH, unit=FINE_UNIT, shifts=shifts)
    return drawings.write(tmp_path / "caps.gds", layout)


def first_unit(group, shift, pitch=FINE_PITCH):
    row, column = {"A": (4, 1), "C": (3, 2)}[group]
    x, y = drawings.unit_centre(ARRAY, row, column, pitch)
    return f"({(x + shift) / 1000:.3f}, {y / 1000:.3f})"


# REFERENCE CELLS
@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    out = tmp_path_factory.mktemp("reference")
    assert cli.main(["build", "--out", str(out)]) == 0
    return [out / "gds" / f"{name}.gds" for name in ("lg_mirror_n", "lg_mirror_p", "lg_pair_n", "lg_pair_p")]


def test_reference_cells_pass(reference, capsys):
    status, out, err = check(capsys, *reference)
    assert status == 0, out + err
    assert "4 groups judged, 0 violations" in out
    assert len([line for line in out.splitlines() if "worst pair centroid" in line]) == 2


def test_clean_array_passes(tmp_path, capsys):
    status, out, _ = check(capsys, drawings.write(tmp_path / "caps.gds", drawings.array(ARRAY)))
    assert status == 0, out
    assert worst(out)[0] == 0


# GUARD RING
def test_pair_without_ring(tmp_path, capsys):
    status, out, _ = check(capsys, drawings.write(tmp_path / "bare.gds", drawings.without_ring(drawings.pair_n())))
    assert status == 1
    lines = only(out, "guard ring")
    assert len(lines) == 10  # eight fingers and two dummies
    assert all("NMOS gate is not inside a closed ptap ring" in line for line in lines)


def test_pmos_pair_in_ptap_ring(tmp_path, capsys):
    status, out, _ = check(capsys, drawings.write(tmp_path / "ptap.gds", drawings.in_ptap_ring(drawings.pair_p())))
    assert status == 1
    lines = only(out, "guard ring")
    assert len(lines) == 10
    assert all("PMOS gate is not inside a closed ntap ring, only inside a ptap ring" in line for line in lines)


def test_ring_with_gap(tmp_path, capsys):
    status, out, _ = check(capsys, drawings.write(tmp_path / "gap.gds", drawings.with_gap(drawings.pair_n())))
    assert status == 1
    assert len(only(out, "guard ring")) == 10


# DUMMY
def test_one_dummy_removed(tmp_path, capsys):
    pattern = ARRAY.replace("dddddd", "d.dddd", 1)
    status, out, _ = check(capsys, drawings.write(tmp_path / "caps.gds", drawings.array(pattern)))
    assert status == 1
    (line,) = only(out, "dummy")
    assert "one pitch above at (8.000, 32.000) um" in line


def test_all_dummies_removed(tmp_path, capsys):
    pattern = "\n".join(row.strip("d") for row in ARRAY.split() if row.strip("d"))
    status, out, _ = check(capsys, drawings.write(tmp_path / "caps.gds", drawings.array(pattern)))
    assert status == 1
    lines = only(out, "dummy")
    assert len(lines) == 12
    assert sum("left, below" in line or "right, above" in line for line in lines) == 2


# ARRAY CENTROID
def test_array_off_centre(tmp_path, capsys):
    pattern = "dddd dAAd dBBd dddd"
    status, out, _ = check(capsys, drawings.write(tmp_path / "caps.gds", drawings.array(pattern)))
    assert status == 1
    assert len(only(out, "array centroid")) == 2
    assert worst(out)[0] == 50


@pytest.mark.parametrize("shifts, status, figure", [
    ({"A": 5, "C": -1}, 1, 1.05),  # group A 4.00 nm off
    ({"A": 5}, 0, 0.99),  # group A 3.75 nm off
])
def test_array_centroid_limit(tmp_path, capsys, shifts, status, figure):
    result, out, _ = check(capsys, fine_array(tmp_path, shifts))
    assert result == status, out
    assert worst(out)[0] == figure
    assert first_unit("A", shifts["A"]) in worst(out)[1]
    assert len(only(out, "array centroid")) == status


@pytest.mark.parametrize("shifts, group", [
    ({"A": 5, "C": -4}, "A"),
    ({"A": 4, "C": -5}, "C"),
])
def test_array_worst_group(tmp_path, capsys, shifts, group):
    status, out, _ = check(capsys, fine_array(tmp_path, shifts))
    assert status == 1
    assert worst(out)[0] == 1.25
    assert first_unit(group, shifts[group]) in worst(out)[1]
    assert len(only(out, "array centroid")) == 2


# PAIR CENTROID
@pytest.mark.parametrize("distance, status, figure", [
    (56, 1, 1.01),  # half A 14.0 nm off half B at a 1.38 um finger pitch
    (55, 0, 1.00),  # 13.75 nm
])
def test_pair_centroid_limit(tmp_path, capsys, distance, status, figure):
    drawing = drawings.shift_finger(drawings.pair_n(), "A", distance)
    result, out, _ = check(capsys, drawings.write(tmp_path / "pair.gds", drawing))
    assert result == status, out
    assert worst(out)[0] == figure
    assert len(only(out, "pair centroid")) == status


def test_pair_needs_two_halves(tmp_path, capsys):
    drawing = drawings.remark(drawings.mirror_n(), "loupgen diffpair")
    status, out, _ = check(capsys, drawings.write(tmp_path / "mirror.gds", drawing))
    assert status == 1
    (line,) = only(out, "pair centroid")
    assert "1 gate nets" in line


# GROUPS FOUND BY MARKER ONLY
def test_unmarked_pair_is_not_judged(tmp_path, capsys):
    unmarked = drawings.remark(drawings.without_ring(drawings.pair_n("loose")), None)
    path = drawings.write(tmp_path / "mixed.gds", unmarked, drawings.pair_n())
    status, out, _ = check(capsys, path)
    assert status == 0, out
    assert "1 group judged, 0 violations" in out
    assert "loose" not in out


def test_primitive_judged_once_with_subcells(tmp_path, capsys):
    layout = drawings.placed(drawings.ring_in_subcell(drawings.pair_n()), copies=3)
    status, out, _ = check(capsys, drawings.write(tmp_path / "top.gds", layout))
    assert status == 0, out
    assert "1 group judged, 0 violations" in out


# INPUTS THAT CANNOT BE JUDGED
def test_missing_file(tmp_path, capsys):
    status, _, err = check(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in err


def test_garbled_file(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((CASES / "garbled_layout.txt").read_bytes())
    status, _, err = check(capsys, garbled)
    assert status == 2
    assert "not a GDS stream" in err


def test_truncated_file(tmp_path, capsys):
    whole = drawings.write(tmp_path / "whole.gds", drawings.pair_n())
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:400])
    status, _, err = check(capsys, cut)
    assert status == 2
    assert "cannot read the layout" in err


def test_no_matched_group(tmp_path, capsys):
    path = drawings.write(tmp_path / "plain.gds", drawings.remark(drawings.pair_n(), None))
    status, out, err = check(capsys, path)
    assert status == 2
    assert "no matched group" in err
    assert "0 groups judged" in out


def test_unknown_marker(tmp_path, capsys):
    path = drawings.write(tmp_path / "odd.gds", drawings.remark(drawings.pair_n(), "loupgen spiral"))
    status, _, err = check(capsys, path)
    assert status == 2
    assert "unknown marker 'loupgen spiral'" in err


def test_marked_cell_without_devices(tmp_path, capsys):
    status, _, err = check(capsys, drawings.write(tmp_path / "bare.gds", drawings.marked_activ_only()))
    assert status == 2
    assert "no MOS device could be extracted" in err


def test_unit_without_bottom_plate(tmp_path, capsys):
    layout = drawings.remove(drawings.array(ARRAY), (67, 0), 8000, 8000)
    status, _, err = check(capsys, drawings.write(tmp_path / "caps.gds", layout))
    assert status == 2
    assert "no Metal5 bottom plate" in err


def test_one_unjudged_file_fails_the_run(tmp_path, reference, capsys):
    status, out, _ = check(capsys, reference[0], tmp_path / "absent.gds")
    assert status == 2
    assert "checked 2 files, 1 group judged, 0 violations, 1 file not judged" in out


# SIZE
class CountedUnit:
    """An array unit that counts how often the dummy rule compares it."""

    compared = 0

    def __init__(self, x, y, side):
        self.x, self.y = x, y
        self._box = kdb.Box(x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    @property
    def box(self):
        CountedUnit.compared += 1
        return self._box


def test_dummy_rule_grows_with_the_unit_count_not_its_square():
    # A 40 x 40 grid of 5 um units at a 8 um pitch: comparing every unit with every other would take 2.56
    # million comparisons, looking up the four neighbours takes a few for each unit.
    units = [CountedUnit(column * 8000, row * 8000, 5000) for row in range(40) for column in range(40)]
    active = [unit for unit in units if 0 < unit.x < 39 * 8000 and 0 < unit.y < 39 * 8000]
    CountedUnit.compared = 0
    findings = matching.dummies("big", units, active, (8000, 8000), 5, 0.001)
    assert findings == []
    assert CountedUnit.compared <= 4 * 2 * 2 * len(active) + len(active)
