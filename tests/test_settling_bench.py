import math
import re
from pathlib import Path

import pytest

from benchdeck import BenchError, run_bench

BENCH = Path(__file__).parent.parent / "mdac" / "benches" / "settling.sp"
CASES = Path(__file__).parent / "cases"
CAP_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
SIGNS = ["plus", "minus"]
SIGN_FIGURES = ["start_{}_v", "residue_{}_v", "error_{}_lsb", "step_{}_v", "slope_{}_v_per_us", "slew_{}_ns",
                "settle_{}_ns"]
FIGURES = ["output_cm_drift_mv", "return_diff_uv", "gate_drive_fraction", "error_lsb", "output_step_v",
           "slope_v_per_us", "slew_ns", "settle_ns"] + [name.format(sign) for name in SIGN_FIGURES for sign in SIGNS]
LSB = 1.0 / 1024
WARM = 4  # the stand-ins settle in their first period, so the tests run 4 warm-up periods instead of 16

# TIMING OF THE MEASURED PERIODS
AMPLIFY_START = 25.05e-9  # middle of the PH2 edge
SAMPLE = 48.5e-9
OFFSET_START = 24.05e-9  # middle of the PH1 fall, where the stand-ins' offsets start to decay
OFFSET_TAU = 8e-9
NON_PH1_BETWEEN = 584e-9  # PH1 low from the PH2E fall of period W-1 to that of period W+3


def bench_text(changes=()):
    text = BENCH.read_text()
    line = ".param warm_periods = 16\n"
    assert text.count(line) == 1
    text = text.replace(line, f".param warm_periods = {WARM}\n")
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def run_case(case, folder, changes=()):
    folder = Path(folder)
    deck = folder / "settling.sp"
    deck.write_text(bench_text(changes))
    standins = f".lib {CAP_MODELS} cap_typ\n"
    if case:
        standins += (CASES / f"{case}.spice").read_text()
    figures = run_bench(deck, standins, folder, FIGURES)
    assert all(len(values) == 1 for values in figures.values())
    return {name: values[0] for name, values in figures.items()}


def run_failing(case, folder, match, changes=()):
    # run_bench raises before it returns the figures, so a failing case's figures are read from its log.
    with pytest.raises(BenchError, match=match):
        run_case(case, folder, changes)
    log = (Path(folder) / "run.log").read_text()
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if values:
            figures[name] = float(values[-1])
    return figures


def offset_shift(figures):
    return (figures["residue_plus_v"] + figures["residue_minus_v"]) / 2


# FEEDBACK FACTOR
# The stand-in of the inside case has a constant input offset of 2.24 mV, which the loop carries to the
# output divided by the network's feedback factor. The hand calculations below take f from it.
@pytest.fixture(scope="module")
def inside_run(tmp_path_factory):
    flips = [("Bgflipp gflipp 0 v = v(ph2) / v(vdd) * (v(outp) + v(vdd))",
              "Bgflipp gflipp 0 v = v(ph2) / v(vdd) * (v(outp) + 0.91 * v(vdd))"),
             ("Bgflipn gflipn 0 v = v(ph2) / v(vdd) * (v(outn) + v(vdd))",
              "Bgflipn gflipn 0 v = v(ph2) / v(vdd) * (v(outn) + 0.91 * v(vdd))")]
    return run_case("settling_inside", tmp_path_factory.mktemp("settling_inside"), flips)


@pytest.fixture(scope="module")
def feedback(inside_run):
    return 2.24e-3 / offset_shift(inside_run)


def test_feedback_factor_is_the_network_s(feedback):
    # Cf over Cs + Cf + Cp, with the top-plate switch's 20 um of junction in Cp
    assert feedback == pytest.approx(0.486, rel=0.01)


# SINGLE POLE
# The closed loop settles from the differential output at PH2 rise with one time constant, so the error
# at the PH2E fall is the remaining distance times exp(-t / tau). The hand figure is held to 10 %, and a
# time constant off by 2 would move it by a factor of about 150.
def test_single_pole_error_matches_hand(feedback, tmp_path):
    figures = run_case("settling_single_pole", tmp_path)
    tau = 2.3e-12 / (1e-3 * feedback + 1e-6)
    assert 4.5e-9 < tau < 5e-9
    for sign in SIGNS:
        distance = abs(figures[f"residue_{sign}_v"] - figures[f"start_{sign}_v"])
        hand = distance * math.exp(-(SAMPLE - AMPLIFY_START) / tau) / 2 / LSB
        assert figures[f"error_{sign}_lsb"] == pytest.approx(hand, rel=0.1), sign
    assert figures["error_lsb"] == max(figures["error_plus_lsb"], figures["error_minus_lsb"])


# ERROR JUST PAST AND JUST INSIDE THE LIMIT, WORSE SIGN IN BOTH ORDERS
# Each stand-in carries an input offset that decays with 8 ns from the PH1 fall and that differs between
# the signs. The fast loop follows it with a lag of 1 / (1 - tau / 8 ns), so the error at the PH2E fall is
# the offset there over f and that lag. The stand-ins slew at a current that differs with the direction
# and weight the two outputs unequally, so the step, the slope and the slew time differ by sign too.
CURRENTS = {"settling_worst_plus": {"plus": 0.3e-3, "minus": 0.45e-3},
            "settling_worst_minus": {"plus": 0.45e-3, "minus": 0.3e-3}}
WEIGHTS = {"settling_worst_plus": {"plus": 0.55, "minus": 0.45},  # weight of each sign's rising side
           "settling_worst_minus": {"plus": 0.45, "minus": 0.55}}
OFFSETS = {"settling_worst_plus": {"plus": 3.2e-3, "minus": 2.3e-3},
           "settling_worst_minus": {"plus": 1.9e-3, "minus": 2.6e-3}}


def decaying_error_lsb(offset, feedback):
    held = offset * 10e-3 / (10e-3 + 1 / 8e3)
    tau = 4e-12 / (20e-3 * feedback + 1e-6)
    at_sample = held * math.exp(-(SAMPLE - OFFSET_START) / OFFSET_TAU) / (1 - tau / OFFSET_TAU)
    return at_sample / feedback / 2 / LSB


@pytest.fixture(scope="module")
def worst_runs(tmp_path_factory):
    return {case: run_case(case, tmp_path_factory.mktemp(case)) for case in CURRENTS}


@pytest.mark.parametrize("case, worse, past", [("settling_worst_plus", "plus", True),
                                               ("settling_worst_minus", "minus", False)])
def test_error_is_the_worse_sign(worst_runs, feedback, case, worse, past):
    figures = worst_runs[case]
    for sign in SIGNS:
        hand = decaying_error_lsb(OFFSETS[case][sign], feedback)
        assert figures[f"error_{sign}_lsb"] == pytest.approx(hand, rel=0.04), sign
    assert figures["error_lsb"] == figures[f"error_{worse}_lsb"]
    assert figures["error_lsb"] > max(figures[f"error_{sign}_lsb"] for sign in SIGNS if sign != worse)
    assert (figures["error_lsb"] > 0.15) == past


@pytest.mark.parametrize("case, worse", [("settling_worst_plus", "plus"), ("settling_worst_minus", "minus")])
def test_step_slope_and_slew_by_sign(worst_runs, case, worse):
    figures = worst_runs[case]
    for sign in SIGNS:
        distance = abs(figures[f"residue_{sign}_v"] - figures[f"start_{sign}_v"])
        rate = CURRENTS[case][sign] / 4e-12
        weight = WEIGHTS[case][sign]
        assert figures[f"step_{sign}_v"] == pytest.approx(max(weight, 1 - weight) * distance, rel=0.01), sign
        assert figures[f"slope_{sign}_v_per_us"] == pytest.approx(weight * rate / 1e6, rel=0.01), sign
        assert figures[f"slew_{sign}_ns"] == pytest.approx(distance / rate * 1e9, rel=0.05), sign
    assert figures["output_step_v"] == max(figures[f"step_{sign}_v"] for sign in SIGNS)
    assert figures["output_step_v"] == figures[f"step_{worse}_v"]
    assert figures["slope_v_per_us"] == min(figures[f"slope_{sign}_v_per_us"] for sign in SIGNS)
    assert figures["slope_v_per_us"] == figures[f"slope_{worse}_v_per_us"]
    assert figures["slew_ns"] == max(figures[f"slew_{sign}_ns"] for sign in SIGNS)
    assert figures["settle_ns"] == max(figures[f"settle_{sign}_ns"] for sign in SIGNS)


# CASES JUST INSIDE AND JUST PAST THE BENCH'S OWN CHECKS
# One stand-in is inside all four checks at once, with the flip switches' gates at 91 % of VDD.
def test_inside_every_check(inside_run, feedback):
    figures = inside_run
    assert figures["output_cm_drift_mv"] == pytest.approx(1.8, abs=0.01)
    assert offset_shift(figures) == pytest.approx(4.6e-3, rel=0.01)
    assert max(abs(figures["residue_plus_v"] - 0.48), abs(figures["residue_minus_v"] + 0.48)) < 5e-3
    assert figures["return_diff_uv"] == pytest.approx(15 * NON_PH1_BETWEEN / feedback * 1e6, rel=0.05)
    assert figures["return_diff_uv"] < 20
    assert figures["gate_drive_fraction"] == pytest.approx(0.91, abs=1e-6)


def test_drift_2p2mv_never_settles(tmp_path):
    figures = run_failing("settling_drift_2p2mv", tmp_path, r"the output common mode still moves by 2\.2\d* mV")
    assert figures["output_cm_drift_mv"] == pytest.approx(2.2, abs=0.01)


def test_residue_5p4mv_off_fails(tmp_path):
    figures = run_failing("settling_residue_5p4mv", tmp_path, r"the plus residue ends the 500 ns amplify at")
    assert offset_shift(figures) == pytest.approx(5.4e-3, rel=0.02)
    assert min(abs(figures["residue_plus_v"] - 0.48), abs(figures["residue_minus_v"] + 0.48)) > 5e-3


def test_return_22uv_fails(feedback, tmp_path):
    figures = run_failing("settling_return_22uv", tmp_path, r"the second stretched period ends its amplify")
    assert figures["return_diff_uv"] == pytest.approx(18.3 * NON_PH1_BETWEEN / feedback * 1e6, rel=0.05)
    assert figures["return_diff_uv"] > 20


def test_input_switch_at_89_percent_fails(tmp_path):
    inputs = [("Bginp ginp 0 v = v(ph1) / v(vdd) * (v(inp) + v(vdd))",
               "Bginp ginp 0 v = v(ph1) / v(vdd) * (v(inp) + 0.89 * v(vdd))"),
              ("Bginn ginn 0 v = v(ph1) / v(vdd) * (v(inn) + v(vdd))",
               "Bginn ginn 0 v = v(ph1) / v(vdd) * (v(inn) + 0.89 * v(vdd))")]
    figures = run_failing("settling_single_pole", tmp_path, r"a switch that should be on has only", inputs)
    assert figures["gate_drive_fraction"] == pytest.approx(0.89, abs=1e-6)


# BROKEN CELLS
@pytest.mark.parametrize("case", ["", "settling_truncated", "settling_dead"])
def test_broken_cell_fails(case, tmp_path):
    with pytest.raises(BenchError):
        run_case(case, tmp_path)
