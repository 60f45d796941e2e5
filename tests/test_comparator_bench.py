import re
from pathlib import Path

import pytest

from benchdeck import ERROR, FIGURE, BenchError, run_bench

BENCH = Path(__file__).parent.parent / "mdac" / "benches" / "comparator.sp"
CASES = Path(__file__).parent / "cases"
FIGURES = ["threshold_error_mv", "offset_upper_mv", "offset_lower_mv", "decision_ns", "decision_slack_ns",
           "settle_error_mv"]
COMMON_MODES = [0.55, 0.6, 0.65]
NOMINAL_MV = 125
RESOLUTION_MV = 0.025  # half of the final bracket, 200 mV / 2**13
TIMING_NS = 0.01  # the bench steps 20 ps at most, and a stand-in edge is read to within half of that
TRIP = re.compile(r"^cm (\S+) trip_upper_mv = (\S+) trip_lower_mv = (\S+)$", re.MULTILINE)
FAILED_VALID = re.compile(r"^Error: measure\s+valid[ul]\s+when\(WHEN\) : out of interval$")


def run_case(case, folder):
    standins = (CASES / f"{case}.spice").read_text() if case else ""
    figures = run_bench(BENCH, standins, folder, FIGURES)
    assert all(len(values) == 1 for values in figures.values())
    return {name: values[0] for name, values in figures.items()}


def log_of(folder):
    return (folder / "run.log").read_text()


def logged(folder, name):
    values = [match[2] for match in map(FIGURE.match, log_of(folder).splitlines()) if match and match[1] == name]
    return [float(value) for value in values]


def trips(folder):
    found = {round(float(cm), 2): (float(upper), float(lower))
             for cm, upper, lower in TRIP.findall(log_of(folder))}
    assert sorted(found) == COMMON_MODES
    return found


def expected_trips(upper_errors, lower_errors):
    return {cm: (pytest.approx(NOMINAL_MV + upper, abs=RESOLUTION_MV),
                 pytest.approx(-NOMINAL_MV + lower, abs=RESOLUTION_MV))
            for cm, upper, lower in zip(COMMON_MODES, upper_errors, lower_errors)}


# KNOWN THRESHOLD
# The stand-ins latch 0.5 ns after CLK falls (clkl at 0.725 ns), and each output edge reaches 90 % of
# VDD 0.3 or 0.34 ns after clkl. The slower comparator sets both timing figures.
@pytest.mark.parametrize("case, upper, lower", [
    ("comp_upper_12mv_lower_minus7mv", 12, -7),
    ("comp_upper_minus7mv_lower_12mv", -7, 12),
])
def test_fixed_threshold_error(case, upper, lower, tmp_path):
    figures = run_case(case, tmp_path)
    assert trips(tmp_path) == expected_trips([upper] * 3, [lower] * 3)
    assert figures["threshold_error_mv"] == pytest.approx(12, abs=RESOLUTION_MV)
    assert figures["offset_upper_mv"] == pytest.approx(upper, abs=RESOLUTION_MV)
    assert figures["offset_lower_mv"] == pytest.approx(lower, abs=RESOLUTION_MV)
    assert figures["decision_ns"] == pytest.approx(0.34, abs=TIMING_NS)
    assert figures["decision_slack_ns"] == pytest.approx(1.725 - 0.725 - 0.34, abs=TIMING_NS)
    assert figures["settle_error_mv"] < 1e-3


# THRESHOLD OVER THE INPUT COMMON MODE
# The offsets are taken at 0.60 V, where these stand-ins are within 2 mV, while the worst error sits
# at one end of the common-mode range. OUTP and OUTN reach valid levels at different times, so the
# slower side of the trip point sets the timing figures.
@pytest.mark.parametrize("case, upper_errors, lower_errors, worst", [
    ("comp_cm_worst_low", [14, 2, -10], [-10, -1, 8], 14),
    ("comp_cm_worst_high", [7, 2, -3], [16, -1, -18], 18),
])
def test_worst_common_mode(case, upper_errors, lower_errors, worst, tmp_path):
    figures = run_case(case, tmp_path)
    assert trips(tmp_path) == expected_trips(upper_errors, lower_errors)
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=RESOLUTION_MV)
    assert figures["offset_upper_mv"] == pytest.approx(2, abs=RESOLUTION_MV)
    assert figures["offset_lower_mv"] == pytest.approx(-1, abs=RESOLUTION_MV)
    assert figures["decision_ns"] == pytest.approx(0.36, abs=TIMING_NS)
    assert figures["decision_slack_ns"] == pytest.approx(0.64, abs=TIMING_NS)


# THRESHOLD ROW LIMIT
# The comparator_threshold row allows 30 mV.
def test_threshold_error_past_limit(tmp_path):
    figures = run_case("comp_lower_minus30p5mv", tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(30.5, abs=RESOLUTION_MV)
    assert figures["threshold_error_mv"] > 30
    assert figures["offset_lower_mv"] == pytest.approx(-30.5, abs=RESOLUTION_MV)


def test_threshold_error_within_limit(tmp_path):
    figures = run_case("comp_upper_29p5mv", tmp_path)
    assert figures["threshold_error_mv"] == pytest.approx(29.5, abs=RESOLUTION_MV)
    assert figures["threshold_error_mv"] < 30
    assert figures["offset_upper_mv"] == pytest.approx(29.5, abs=RESOLUTION_MV)


# COMPARATOR THAT NEVER DECIDES
# The bench stops with quit 1 after the first common mode's bisection, so no figure is printed at all.
@pytest.mark.parametrize("case", ["comp_stuck_midrail", "comp_stuck_low"])
def test_undecided_comparator_stops_the_bench(case, tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case(case, tmp_path)
    log = log_of(tmp_path)
    assert re.search(r"^cm 0\.55: 24 bisection steps left undecided$", log, re.MULTILINE)
    assert not re.search(r"^(threshold_error_mv|decision_ns|decision_slack_ns)\s*=", log, re.MULTILINE)


# UNDECIDED LIMIT
# A step counts as decided once the outputs are more than VDD/1000 (1.2 mV) apart at the end of the run.
def test_outputs_just_inside_the_limit_are_undecided(tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case("comp_split_1p1mv", tmp_path)
    assert re.search(r"^cm 0\.55: 24 bisection steps left undecided$", log_of(tmp_path), re.MULTILINE)


def test_outputs_just_past_the_limit_are_decided(tmp_path):
    with pytest.raises(BenchError):
        run_case("comp_split_1p3mv", tmp_path)
    assert trips(tmp_path) == expected_trips([0] * 3, [0] * 3)


# DECISION AGAINST PH2
# Valid levels 1.03 ns and 0.97 ns after clkl fall 30 ps either side of PH2 rise at 1.725 ns.
@pytest.mark.parametrize("case, decision, slack", [
    ("comp_valid_30ps_after_ph2", 1.03, -0.03),
    ("comp_valid_30ps_before_ph2", 0.97, 0.03),
])
def test_decision_near_ph2(case, decision, slack, tmp_path):
    figures = run_case(case, tmp_path)
    assert figures["decision_ns"] == pytest.approx(decision, abs=TIMING_NS)
    assert figures["decision_slack_ns"] == pytest.approx(slack, abs=TIMING_NS)
    assert (figures["decision_slack_ns"] > 0) == (slack > 0)
    assert figures["threshold_error_mv"] == pytest.approx(3, abs=RESOLUTION_MV)


def test_early_decision_slack(tmp_path):
    figures = run_case("comp_valid_1p2ns_before_ph2", tmp_path)
    assert figures["decision_ns"] == pytest.approx(0.2, abs=TIMING_NS)
    assert figures["decision_slack_ns"] == pytest.approx(1.2, abs=TIMING_NS)


# WRONG THRESHOLD SIGN AND WRONG POLARITY
# Both bisections run to the end of their range, 25 mV from zero. At 1 mV from there one side decides the
# wrong way, so its validu or validl measure fails and the bench takes the end of the run (3.7 ns) as its time.
# The comparator bench lists those two measures in may_fail, but benchdeck fails on any error line, so the
# figures are read from the log after the BenchError.
@pytest.mark.parametrize("case", ["comp_swapped_refs", "comp_swapped_outputs"])
def test_wrong_decision_fails(case, tmp_path):
    with pytest.raises(BenchError, match=r"measure\s+valid[ul]"):
        run_case(case, tmp_path)
    errors = [line for line in log_of(tmp_path).splitlines() if ERROR.match(line)]
    assert errors and all(FAILED_VALID.match(line) for line in errors)
    assert trips(tmp_path) == expected_trips([-100] * 3, [100] * 3)
    assert logged(tmp_path, "threshold_error_mv") == [pytest.approx(100, abs=RESOLUTION_MV)]
    assert logged(tmp_path, "decision_slack_ns") == [pytest.approx(1.725 - 3.7, abs=TIMING_NS)]


# BOTTOM-PLATE RESIDUE
# The CREF step counts a quarter, so 1.5 mV on CIN and a step 2 mV short leave 1 mV at the input.
def test_settle_error_upper(tmp_path):
    figures = run_case("comp_upper_residue", tmp_path)
    assert figures["settle_error_mv"] == pytest.approx(1.0, abs=1e-3)


def test_settle_error_lower(tmp_path):
    figures = run_case("comp_lower_residue", tmp_path)
    assert figures["settle_error_mv"] == pytest.approx(3.0, abs=1e-3)


# BROKEN CELLS
@pytest.mark.parametrize("case", ["", "comp_misnamed", "comp_wrong_ports", "comp_garbled"])
def test_broken_cell_fails(case, tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case(case, tmp_path)
    assert not re.search(r"^threshold_error_mv\s*=", log_of(tmp_path), re.MULTILINE)


# The bench goes on without its latch clock and prints decision_ns = 0, so only the error lines void the run.
def test_missing_latch_clock_fails(tmp_path):
    with pytest.raises(BenchError, match=r"no such vector as 'v\(xu\.clkl\)'"):
        run_case("comp_no_clkl", tmp_path)
    assert logged(tmp_path, "decision_ns") == [0]
