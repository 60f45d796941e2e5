import subprocess
import sys
from pathlib import Path

import pytest

from benchdeck import BenchError, run_bench

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "loupgen" / "benches" / "caps.sp"
CASES = Path(__file__).parent / "cases"
CAP_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
GROUPS = ["cs_p_ff", "cf_p_ff", "cs_n_ff", "cf_n_ff"]


def run_case(case, folder):
    return run_bench(BENCH, (CASES / f"{case}.spice").read_text(), folder, GROUPS + ["group_error_pct", "unit_ff"])


# GROUP ERROR
# The largest minus the least group over their mean, whichever groups they are.
@pytest.mark.parametrize("case, groups", [
    ("caps_cf_p_high", [500, 500.5, 500, 500]),
    ("caps_cs_p_high", [501, 500, 500, 499]),
    ("caps_cf_n_high", [499, 500, 500, 501]),
])
def test_group_error(case, groups, tmp_path):
    figures = run_case(case, tmp_path)
    for name, value in zip(GROUPS, groups):
        assert figures[name] == [pytest.approx(value, rel=1e-6)]
    mean = sum(groups) / 4
    assert figures["group_error_pct"] == [pytest.approx(100 * (max(groups) - min(groups)) / mean, rel=1e-4)]
    assert figures["unit_ff"] == [pytest.approx(mean / 4, rel=1e-5)]


def test_crossed_top_plate_shows(tmp_path):
    figures = run_case("caps_crossed_tops", tmp_path)
    assert figures["cs_n_ff"] == [pytest.approx(0, abs=1e-6)]
    assert figures["group_error_pct"][0] > 100


# BROKEN CELLS
def test_wrong_ports_fail(tmp_path):
    with pytest.raises(BenchError):
        run_case("caps_wrong_ports", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError):
        run_bench(BENCH, "", tmp_path, GROUPS)


# HAND CALCULATION
# The drawn netlist of lg_caps against the kit's cap_cmim: 1.5 fF/um2 of area and 0.04 fF/um of perimeter.
def test_unit_matches_area_and_perimeter(tmp_path):
    subprocess.run([sys.executable, "-m", "loupgen.cli", "build", "lg_caps", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True)
    netlist = (tmp_path / "spice" / "lg_caps.spice").read_text()
    side = 9.08
    hand = 1.5 * side * side + 0.04 * 4 * side
    run = tmp_path / "run"
    run.mkdir()
    figures = run_bench(BENCH, f".lib {CAP_MODELS} cap_typ\n{netlist}", run, GROUPS + ["unit_ff", "group_error_pct"])
    assert figures["unit_ff"] == [pytest.approx(hand, rel=1e-3)]
    assert figures["group_error_pct"] == [pytest.approx(0, abs=1e-6)]
