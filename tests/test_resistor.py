import re
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from benchdeck import BenchError, run_bench
from loupgen import cli, resistor as rppd, tech
from loupgen.errors import ParameterError
from loupgen.primitives import resistor
from test_matching import check, findings

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "loupgen" / "benches" / "resistor.sp"
CASES = Path(__file__).parent / "cases"
MODELS = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models")
FIGURES = ["ra_ohm", "rb_ohm", "segment_ohm", "ratio_error_pct"]
sys.path.insert(0, str(CASES / "matching"))
import resistors  # noqa: E402

# One segment of lg_resistor on the extracted layout at tt, printed by
# signoff run signoff/loupgen.toml -D pair=n (SIGNOFF PASS, on commit d6bd828 with this change uncommitted).
SEGMENT_EXTRACTED_TT = 3214.29


def pair():
    return resistor("lg_resistor", {"a": 2, "b": 4}, w=500, l=6000)


def worst(out):
    (line,) = [line for line in out.splitlines() if ": worst " in line]
    return float(re.search(r"is ([0-9.]+)% of", line).group(1)), line


# PARAMETERS
@pytest.mark.parametrize("arguments, parameter, words", [
    ({"w": 495}, "w", "under the kit's minimum rppd w of 500 nm"),
    ({"w": 502}, "w", "off the 5 nm grid"),
    ({"w": 500.0}, "w", "not a whole number"),
    ({"l": 495}, "l", "under the kit's minimum rppd l of 500 nm"),
    ({"l": 6002}, "l", "off the 5 nm grid"),
    ({"groups": {"a": 1, "b": 3}}, "groups", "cannot all be centred"),
    ({"groups": {"a": 2, "b": 0}}, "groups", "group b has 0 segments"),
    ({"groups": {}}, "groups", "at least one group"),
    ({"groups": {"a": 2, "A": 4}}, "groups", "differ only in case"),
    ({"groups": {"a-b": 2}}, "groups", "letters, digits and underscores"),
    ({"groups": {"vss": 2}}, "groups", "dummy net"),
    ({"groups": {"Dummy": 2}}, "groups", "kept for the dummy"),
    ({"groups": {"a": 4, "a_": 2}}, "groups", "net A_1 stands twice"),
    ({"connection": "bridge"}, "connection", "unknown connection"),
    ({"pattern": "abab"}, "pattern", "unknown pattern"),
    ({"kit": "nokit"}, "kit", "unknown kit 'nokit'"),
    ({"name": "lg resistor"}, "name", "letters, digits and underscores"),
])
def test_bad_input_is_refused(arguments, parameter, words):
    given = {"name": "lg_resistor", "groups": {"a": 2, "b": 4}, "w": 500, "l": 6000, **arguments}
    with pytest.raises(ParameterError) as error:
        resistor(**given)
    assert error.value.parameter == parameter
    assert words in str(error.value)
    assert "\n" not in str(error.value)


def test_least_size_is_drawn():
    assert resistor("lg_small", {"a": 1}, w=500, l=500).ports == ["A1", "A2", "VSS"]


# NETLIST AND DRAWING
def test_series_netlist():
    lines = pair().netlist.splitlines()
    assert lines[0] == ".subckt lg_resistor A1 A2 B1 B2 VSS"
    devices = [line.split() for line in lines[1:-1]]
    assert all(d[4:] == ["rppd", "w=0.5u", "l=6u", "m=1", "b=0"] and d[3] == "VSS" for d in devices)
    ends = {d[0]: sorted(d[1:3]) for d in devices}
    assert ends["XRA_0"] == ["A1", "A_1"] and ends["XRA_1"] == ["A2", "A_1"]
    assert ends["XRB_3"] == ["B2", "B_3"]
    assert [ends[f"XRDUMMY_{i}"] for i in (0, 1)] == [["VSS", "VSS"]] * 2


def test_parallel_netlist():
    cell = resistor("lg_parallel", {"a": 2, "b": 4}, w=1000, l=2000, connection="parallel")
    devices = [line.split() for line in cell.netlist.splitlines()[1:-1] if "DUMMY" not in line]
    assert sorted(d[1:3] for d in devices) == [["A1", "A2"]] * 2 + [["B1", "B2"]] * 4


def test_row_is_mirrored_with_dummies():
    assert rppd.sequence({"a": 2, "b": 4}) == ["b", "a", "b", "b", "a", "b"]
    _, _, row = rppd.build("lg_resistor", {"a": 2, "b": 4}, 500, 6000)
    assert [s.group for s in row] == [None, "b", "a", "b", "b", "a", "b", None]


def test_bodies_drawn_as_netlisted():
    cell = pair()
    index = cell.drawing.layout.find_layer(*tech.POLYRES)
    boxes = [shape.box for shape in cell.drawing.cell.shapes(index).each()]
    assert len(boxes) == 8
    assert {(box.width(), box.height()) for box in boxes} == {(500, 6000)}
    assert len(cell.netlist.splitlines()) == 8 + 2


# BENCH
def run_case(case, folder):
    return run_bench(BENCH, (CASES / f"{case}.spice").read_text(), folder, FIGURES)


# B against twice A, as a magnitude, with B high and with B low.
@pytest.mark.parametrize("case, rb, error", [("resistor_b_high", 2010, 0.5), ("resistor_b_low", 1980, 1.0)])
def test_ratio_error(case, rb, error, tmp_path):
    figures = run_case(case, tmp_path)
    assert figures["ra_ohm"] == [pytest.approx(1000, rel=1e-6)]
    assert figures["rb_ohm"] == [pytest.approx(rb, rel=1e-6)]
    assert figures["segment_ohm"] == [pytest.approx(500, rel=1e-6)]
    assert figures["ratio_error_pct"] == [pytest.approx(error, rel=1e-4)]


def test_wrong_ports_fail(tmp_path):
    with pytest.raises(BenchError):
        run_case("resistor_wrong_ports", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError):
        run_bench(BENCH, "", tmp_path, FIGURES)


# ngspice holds an open B with its gmin, so the open shows as a ratio error far past the row's limit.
def test_open_resistor_shows(tmp_path):
    figures = run_case("resistor_b_open", tmp_path)
    assert figures["ratio_error_pct"][0] > 100


# HAND CALCULATION
# One segment is the sheet resistance over the effective width plus the end resistance at both heads,
# read from the kit's typical corner and its rppd subcircuit. The width grows twice, by 6 nm in the subcircuit
# and by the model card's xw of 6 nm again.
def hand_segment(w_um, l_um):
    corners = (MODELS / "cornerRES.lib").read_text()
    typical = corners.split(".LIB res_typ\n", 1)[1].split(".ENDL", 1)[0]
    sheet = float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", typical).group(1))
    model = (MODELS / "resistors_mod.lib").read_text().split(".subckt rppd", 1)[1].split(".ends rppd", 1)[0]
    widening = float(re.search(r"weff=w\+([0-9.e-]+)", model).group(1)) * 1e6
    widening += float(re.search(r"\+xw=([0-9.e-]+)", model).group(1))
    end = float(re.search(r"rzspec=([0-9.e-]+)", model).group(1))
    return sheet * l_um / (w_um + widening) + 2 * end / (w_um * 1e-6)


def test_hand_calculation_reads_the_kit():
    assert hand_segment(0.5, 6) == pytest.approx(260 * 6 / 0.512 + 140, rel=1e-9)


def test_drawn_segment_matches_hand_calculation(tmp_path):
    models = f".lib {MODELS / 'cornerRES.lib'} res_typ\n"
    figures = run_bench(BENCH, models + pair().netlist, tmp_path, FIGURES)
    assert figures["segment_ohm"] == [pytest.approx(hand_segment(0.5, 6), rel=1e-3)]
    # B's upper segments sit 32 mV further from the substrate than A's, which moves the ratio by 1e-5 %.
    assert figures["ratio_error_pct"] == [pytest.approx(0, abs=1e-4)]


# The extracted segment carries a contact and two vias at each head (about 20 ohm an end) and the model
# lowers its end resistance by 9 ohm an end after extraction, so it reads about 0.9% high; 2% still
# catches a missing end resistance (4.4%) or a factor of 2.
def test_extracted_segment_matches_hand_calculation():
    assert SEGMENT_EXTRACTED_TT == pytest.approx(hand_segment(0.5, 6), rel=0.02)


# MATCHING CHECK
def test_reference_cell_passes(tmp_path, capsys):
    path = tmp_path / "lg_resistor.gds"
    pair().write(path, tmp_path / "lg_resistor.spice")
    status, out, err = check(capsys, path)
    assert status == 0, out + err
    assert "1 group judged, 0 violations" in out
    assert worst(out)[0] == 0


def without(cell, spec, keep):
    shapes = cell.drawing.cell.shapes(cell.drawing.layer(spec))
    for shape in [shape for shape in shapes.each() if not keep(shape.box)]:
        shapes.erase(shape)
    return cell


def test_reference_without_dummies_fails(tmp_path, capsys):
    cell = pair()
    _, _, row = rppd.build("lg_resistor", {"a": 2, "b": 4}, 500, 6000)
    dummies = {row[0].x, row[-1].x}
    for spec in (tech.POLYRES, tech.GATPOLY):
        without(cell, spec, lambda box: box.left not in dummies)
    path = tmp_path / "lg_resistor.gds"
    cell.write(path, tmp_path / "lg_resistor.spice")
    status, out, _ = check(capsys, path)
    assert status == 1
    assert [line.split(" at ")[0].rsplit(" ", 1)[-1] for line in findings(out, "dummy")] == ["left", "right"]
    assert not findings(out, "guard ring") and not findings(out, "resistor centroid")


def test_reference_without_ring_fails(tmp_path, capsys):
    cell = without(pair(), tech.ACTIV, lambda box: False)
    path = tmp_path / "lg_resistor.gds"
    cell.write(path, tmp_path / "lg_resistor.spice")
    status, out, _ = check(capsys, path)
    assert status == 1
    assert len(findings(out, "guard ring")) == 6
    assert not findings(out, "dummy") and not findings(out, "resistor centroid")


def test_reference_without_interleaving_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(rppd, "sequence", lambda groups: [g for g in groups for _ in range(groups[g])])
    path = tmp_path / "lg_resistor.gds"
    pair().write(path, tmp_path / "lg_resistor.spice")
    status, out, _ = check(capsys, path)
    assert status == 1
    assert len(findings(out, "resistor centroid")) == 2
    assert worst(out)[0] == pytest.approx(200, abs=0.01)


# 1% of the 0.3 um pitch is 3 nm. The lone A of dBABd moved by 5 nm stands 3.33 nm off the centroid of the
# three; in dABCCBAd one segment moved by 5 nm puts its own group, the first or the last, worst at 1.67 nm.
@pytest.mark.parametrize("sequence, shifts, status, figure, group", [
    ("dBABd", {2: 5}, 1, 1.11, "group of 1 segments from (0.655, 1.000)"),
    ("dBABd", {2: 5, 1: 5}, 0, 0.56, "group of 1 segments from (0.655, 1.000)"),
    ("dABCCBAd", {1: 5}, 0, 0.56, "group of 2 segments from (0.355, 1.000)"),
    ("dABCCBAd", {3: 5}, 0, 0.56, "group of 2 segments from (0.955, 1.000)"),
])
def test_centroid_limit(tmp_path, capsys, sequence, shifts, status, figure, group):
    path = resistors.write(tmp_path / "row.gds", resistors.row(sequence, shifts))
    result, out, _ = check(capsys, path)
    assert result == status, out
    value, line = worst(out)
    assert value == pytest.approx(figure, abs=0.01)
    assert group in line


def test_single_segment_has_no_dummies(tmp_path, capsys):
    path = resistors.write(tmp_path / "row.gds", resistors.row("A"))
    status, out, _ = check(capsys, path)
    assert status == 1
    assert findings(out, "dummy") and findings(out, "resistor centroid")


def test_body_without_head_is_not_judged(tmp_path, capsys):
    layout = resistors.row("dABBAd")
    cell = layout.top_cell()
    cell.shapes(layout.find_layer(*tech.GATPOLY)).clear()
    path = resistors.write(tmp_path / "row.gds", layout)
    status, _, err = check(capsys, path)
    assert status == 2
    assert "has no poly head at both ends" in err


def test_bent_body_is_not_judged(tmp_path, capsys):
    layout = resistors.row("dABBAd")
    cell = layout.top_cell()
    cell.shapes(layout.find_layer(*tech.POLYRES)).insert(kdb.Box(0, 1000, 400, 1100))
    path = resistors.write(tmp_path / "row.gds", layout)
    status, _, err = check(capsys, path)
    assert status == 2
    assert "is not a rectangle" in err
