import re
from pathlib import Path

import pytest

from benchdeck import BenchError, run_bench

BENCHES = Path(__file__).parent.parent / "loupgen" / "benches"
CASES = Path(__file__).parent / "cases"


def run_case(bench, case, folder, figures):
    standins = (CASES / f"{case}.spice").read_text()
    return run_bench(BENCHES / f"{bench}.sp", standins, folder, figures)


# PAIR OFFSET
# Each stand-in drain carries 100 uS times the gate-source voltage, and Voffset is in series
# with G1. The drain currents differ by 100 uS * (vid - Voffset) and balance at vid = Voffset.
@pytest.mark.parametrize("bench, case, offset", [
    ("pair_n", "pair_n_plus2mv", 2.0),
    ("pair_n", "pair_n_minus2mv", -2.0),
    ("pair_p", "pair_p_plus2mv", 2.0),
    ("pair_p", "pair_p_minus2mv", -2.0),
])
def test_pair_offset(bench, case, offset, tmp_path):
    figures = run_case(bench, case, tmp_path, ["offset_mv"])
    assert figures["offset_mv"] == [pytest.approx(offset, abs=0.05)]


# PAIR WITH SWAPPED DRAINS
# The balance point of a swapped pair sits at the same input as that of a correct one, but the current
# difference runs the other way, so the measure accepts only the slope of a correctly wired pair.
@pytest.mark.parametrize("bench, case", [
    ("pair_n", "pair_n_swapped_drains"),
    ("pair_p", "pair_p_swapped_drains"),
])
def test_pair_with_swapped_drains_fails(bench, case, tmp_path):
    with pytest.raises(BenchError):
        run_case(bench, case, tmp_path, ["offset_mv"])


# PAIR WITHOUT BALANCE
@pytest.mark.parametrize("bench, case", [
    ("pair_n", "pair_n_no_balance"),
    ("pair_p", "pair_p_no_balance"),
])
def test_pair_without_balance_fails(bench, case, tmp_path):
    with pytest.raises(BenchError):
        run_case(bench, case, tmp_path, ["offset_mv"])

    # The log is read as well because ngspice exits 0 after the failed measure.
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^offset_mv[ \t]*=[ \t]*\S", log, re.MULTILINE)


# MIRROR RATIO
# Each stand-in output is a CCCS of its input current. The NMOS error is 100 * (gain / 2 - 1)
# and the PMOS error 100 * (gain - 1), printed as magnitudes in that order.
@pytest.mark.parametrize("case, errors", [
    ("mirrors_high_n_low_p", [1.0, 1.5]),
    ("mirrors_low_n_high_p", [1.5, 2.0]),
])
def test_mirror_ratio_error(case, errors, tmp_path):
    figures = run_case("mirror", case, tmp_path, ["ratio_error_pct"])
    assert figures["ratio_error_pct"] == [pytest.approx(error, abs=0.01) for error in errors]


# MIRROR RATIO WITH THE OUTPUT MOVED
# Rout in these stand-ins runs from OUT to a copy of IN, so it adds 0.3 V / Rout to the output
# only in the second operating point. The errors are printed in the same order as above.
@pytest.mark.parametrize("case, held, moved", [
    ("mirrors_rout_low_n_high_p", [1.0, 1.5], [6.0, 0.5]),
    ("mirrors_rout_high_n_low_p", [1.5, 2.0], [1.0, 7.0]),
])
def test_mirror_ratio_error_offset(case, held, moved, tmp_path):
    figures = run_case("mirror", case, tmp_path, ["ratio_error_pct", "ratio_error_offset_pct"])
    assert figures["ratio_error_pct"] == [pytest.approx(error, abs=0.01) for error in held]
    assert figures["ratio_error_offset_pct"] == [pytest.approx(error, abs=0.01) for error in moved]


# NMOS OUTPUT CONDUCTANCE
# Hand estimate for lg_mirror_n with its output 0.3 V above its input: gds / id of one kit finger
# at 10 uA, times 0.3 V. The figure was printed by
# signoff sim signoff/loupgen.toml mirror --corner tt -D pair=p on the extracted layout.
MIRROR_N_OFFSET_ERROR_TT = 10.21


def test_nmos_output_conductance_estimate(tmp_path):
    deck = CASES / "nmos_output_conductance.sp"
    figures = run_bench(deck, "", tmp_path, ["output_error_estimate_pct"])
    [estimate] = figures["output_error_estimate_pct"]
    assert MIRROR_N_OFFSET_ERROR_TT / 2 < estimate < MIRROR_N_OFFSET_ERROR_TT * 2


# GARBLED CELLS
@pytest.mark.parametrize("bench, case, figure", [
    ("pair_n", "pair_n_wrong_ports", "offset_mv"),
    ("pair_p", "pair_p_missing", "offset_mv"),
    ("mirror", "mirror_p_missing", "ratio_error_pct"),
    ("mirror", "mirror_p_missing", "ratio_error_offset_pct"),
    ("mirror", "mirror_n_wrong_ports", "ratio_error_pct"),
    ("mirror", "mirror_n_wrong_ports", "ratio_error_offset_pct"),
])
def test_garbled_cell_fails(bench, case, figure, tmp_path):
    with pytest.raises(BenchError):
        run_case(bench, case, tmp_path, [figure])


# HELPER FAILURES
def test_figure_not_printed_fails(tmp_path):
    with pytest.raises(BenchError, match="offset_mv"):
        run_case("mirror", "mirrors_high_n_low_p", tmp_path, ["offset_mv"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice"):
        run_case("pair_n", "pair_n_plus2mv", tmp_path, ["offset_mv"])
