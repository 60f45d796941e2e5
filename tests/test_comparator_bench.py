import re
from pathlib import Path

import pytest

from benchdeck import ERROR, FIGURE, BenchError, run_bench

BENCH = Path(__file__).parent.parent / "mdac" / "benches" / "comparator.sp"
CASES = Path(__file__).parent / "cases"
FIGURES = ["threshold_error_mv", "offset_upper_mv", "offset_lower_mv", "decision_ns", "decision_slack_ns",
           "settle_error_mv", "input_cap_pf"]
SAMPLE_FIGURES = ["offset_upper_mv", "offset_lower_mv"]
COMMON_MODES = [0.55, 0.6, 0.65]
PINS = ["pu", "nu", "pl", "nl"]
NOMINAL_MV = 125
RESOLUTION_MV = 0.15625  # half of the final bracket, 160 mV / 2**10
TIMING_NS = 0.01  # the bench steps 20 ps at most, and a stand-in edge is read to within half of that
TRIP = re.compile(r"^cm (\S+) trip_upper_mv = (\S+) trip_lower_mv = (\S+)$", re.MULTILINE)
FAILED_VALID = re.compile(r"^Error: measure\s+valid[ul]\s+when\(WHEN\) : out of interval$")
INPUT = re.compile(r"^input in(\w+) capacitance = (\S+) pF$", re.MULTILINE)
EDGE = re.compile(r"^cm (\S+): (upper|lower) trip point at the edge of the bisection window$", re.MULTILINE)


def run_case(case, folder, seed=None):
    standins = (CASES / f"{case}.spice").read_text() if case else ""
    figures = run_bench(BENCH, standins, folder, SAMPLE_FIGURES if seed else FIGURES, seed)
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


def input_caps(folder):
    return {pin: float(value) for pin, value in INPUT.findall(log_of(folder))}


def no_figures(folder):
    return all(not logged(folder, name) for name in FIGURES)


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
    assert figures["input_cap_pf"] == pytest.approx(0.1, rel=0.01)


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
# Each of the nine steps counts once for each comparator.
@pytest.mark.parametrize("case", ["comp_stuck_midrail", "comp_stuck_low"])
def test_undecided_comparator_stops_the_bench(case, tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case(case, tmp_path)
    log = log_of(tmp_path)
    assert re.search(r"^cm 0\.55: 18 bisection steps left undecided$", log, re.MULTILINE)
    assert no_figures(tmp_path)


# UNDECIDED LIMIT
# A step counts as decided once the outputs are more than VDD/1000 (1.2 mV) apart at the end of the run.
def test_outputs_just_inside_the_limit_are_undecided(tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case("comp_split_1p1mv", tmp_path)
    assert re.search(r"^cm 0\.55: 18 bisection steps left undecided$", log_of(tmp_path), re.MULTILINE)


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
# Both bisections run to the end of the window nearest zero, so both trip points sit on an edge and the
# bench stops after the first common mode with no figure printed.
@pytest.mark.parametrize("case", ["comp_swapped_refs", "comp_swapped_outputs"])
def test_wrong_decision_fails(case, tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case(case, tmp_path)
    log = log_of(tmp_path)
    assert EDGE.findall(log) == [("0.55", "upper"), ("0.55", "lower")]
    edge = NOMINAL_MV - 80 + RESOLUTION_MV
    found = [(cm, float(upper), float(lower)) for cm, upper, lower in TRIP.findall(log)]
    assert found == [("0.55", pytest.approx(edge, abs=1e-3), pytest.approx(-edge, abs=1e-3))]
    assert no_figures(tmp_path)


# OUTPUTS THAT NEVER REACH VALID LEVELS
# The validu and validl measures fail, and the bench takes the end of the run (3.7 ns) as their time.
# The comparator bench lists those two measures in may_fail, but benchdeck fails on any error line, so the
# figures are read from the log after the BenchError.
def test_outputs_never_valid(tmp_path):
    with pytest.raises(BenchError, match=r"measure\s+valid[ul]"):
        run_case("comp_outputs_85pct", tmp_path)
    errors = [line for line in log_of(tmp_path).splitlines() if ERROR.match(line)]
    assert errors and all(FAILED_VALID.match(line) for line in errors)
    assert trips(tmp_path) == expected_trips([3] * 3, [-3] * 3)
    assert logged(tmp_path, "threshold_error_mv") == [pytest.approx(3, abs=RESOLUTION_MV)]
    assert logged(tmp_path, "decision_ns") == [pytest.approx(3.7 - 0.725, abs=TIMING_NS)]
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


# INPUT CAPACITANCE
# Each stand-in has 100 fF on every input and 15 fF more on one pin, so that pin sets the figure.
@pytest.mark.parametrize("case, pin", [
    ("comp_vinp_upper_115ff", "pu"),
    ("comp_vinn_upper_115ff", "nu"),
    ("comp_vinp_lower_115ff", "pl"),
    ("comp_vinn_lower_115ff", "nl"),
])
def test_largest_input_capacitance(case, pin, tmp_path):
    figures = run_case(case, tmp_path)
    assert input_caps(tmp_path) == {name: pytest.approx(0.115 if name == pin else 0.1, rel=0.01) for name in PINS}
    assert figures["input_cap_pf"] == pytest.approx(0.115, rel=0.01)


# The stand-in has 10 fF on each input while CLK is low, so 0.1 pF shows that the operating point tracks.
def test_input_capacitance_while_tracking(tmp_path):
    figures = run_case("comp_inputs_track_with_clk", tmp_path)
    assert input_caps(tmp_path) == {name: pytest.approx(0.1, rel=0.01) for name in PINS}
    assert figures["input_cap_pf"] == pytest.approx(0.1, rel=0.01)


# OPEN OR NON-TRACKING INPUT
# A pin below 1 fF, or below half the largest, stops the bench before any transient.
@pytest.mark.parametrize("case", ["comp_vinn_open", "comp_vinn_49ff", "comp_inputs_0p9ff"])
def test_open_input_fails(case, tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case(case, tmp_path)
    log = log_of(tmp_path)
    assert len(INPUT.findall(log)) == 4
    assert re.search(r"^input capacitance from \S+ to \S+ pF: an input is open or does not track$", log, re.MULTILINE)
    assert not TRIP.findall(log)
    assert no_figures(tmp_path)


@pytest.mark.parametrize("case, least, largest", [
    ("comp_vinn_51ff", 0.051, 0.1),
    ("comp_inputs_1p1ff", 0.0011, 0.0011),
])
def test_input_capacitance_just_inside_the_limits(case, least, largest, tmp_path):
    figures = run_case(case, tmp_path)
    assert min(input_caps(tmp_path).values()) == pytest.approx(least, rel=0.01)
    assert figures["input_cap_pf"] == pytest.approx(largest, rel=0.01)


# A pin held at VSS by the cell has no voltage to divide by.
def test_input_held_by_the_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="argument out of range for divide"):
        run_case("comp_vinp_shorted", tmp_path)
    assert no_figures(tmp_path)


# WINDOW EDGES
# The window is nominal +-80 mV and its final step 0.3125 mV. A trip point 0.4 mV inside an edge is
# measured, one 0.2 mV inside stops the bench.
@pytest.mark.parametrize("case, upper, lower", [
    ("comp_upper_79p6mv", 79.6, -3),
    ("comp_upper_minus79p6mv", -79.6, -3),
    ("comp_lower_79p6mv", 3, 79.6),
    ("comp_lower_minus79p6mv", 3, -79.6),
])
def test_trip_point_just_inside_the_window(case, upper, lower, tmp_path):
    figures = run_case(case, tmp_path)
    assert trips(tmp_path) == expected_trips([upper] * 3, [lower] * 3)
    assert figures["threshold_error_mv"] == pytest.approx(79.6, abs=RESOLUTION_MV)


@pytest.mark.parametrize("case, side", [
    ("comp_upper_79p8mv", "upper"),
    ("comp_upper_minus79p8mv", "upper"),
    ("comp_lower_79p8mv", "lower"),
    ("comp_lower_minus79p8mv", "lower"),
])
def test_trip_point_at_the_window_edge_fails(case, side, tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case(case, tmp_path)
    assert EDGE.findall(log_of(tmp_path)) == [("0.55", side)]
    assert no_figures(tmp_path)


# MISMATCH SAMPLE AND CORNER RUN
# Under the mismatch models the bench's detector devices differ, and it runs the 0.60 V bisection alone.
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_mismatch_sample_runs_only_the_offsets(seed, tmp_path):
    figures = run_case("comp_upper_12mv_lower_minus7mv", tmp_path, seed)
    log = log_of(tmp_path)
    assert re.search(r"^mode: mismatch sample, detector currents \S+ % apart$", log, re.MULTILINE)
    assert [cm for cm, _, _ in TRIP.findall(log)] == ["0.6"]
    assert figures == {"offset_upper_mv": pytest.approx(12, abs=RESOLUTION_MV),
                       "offset_lower_mv": pytest.approx(-7, abs=RESOLUTION_MV)}
    assert all(not logged(tmp_path, name) for name in FIGURES if name not in SAMPLE_FIGURES)
    assert not INPUT.findall(log)
    assert "overdrive" not in log


def test_mismatch_sample_at_the_window_edge_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        run_case("comp_upper_79p8mv", tmp_path, 1)
    assert EDGE.findall(log_of(tmp_path)) == [("0.6", "upper")]
    assert no_figures(tmp_path)


def test_corner_run_does_everything(tmp_path):
    run_case("comp_upper_12mv_lower_minus7mv", tmp_path)
    log = log_of(tmp_path)
    assert re.search(r"^mode: corner run, detector currents 0 % apart$", log, re.MULTILINE)
    assert sorted(input_caps(tmp_path)) == sorted(PINS)
    assert sorted(trips(tmp_path)) == COMMON_MODES
    assert len(re.findall(r"^cm \S+ overdrive -?1 decide_upper_ns", log, re.MULTILINE)) == 6
