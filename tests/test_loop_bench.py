import cmath
import functools
import math
import re
from pathlib import Path

import pytest

from benchdeck import BenchError, run_bench

BENCH = Path(__file__).parent.parent / "mdac" / "benches" / "loop.sp"
CASES = Path(__file__).parent / "cases"
CAP_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
FIGURES = ["pm_deg", "ugf_mhz", "worst_state", "peaking_db", "load_pf", "feedback_factor", "cm_pm_deg", "cm_ugf_mhz"]
STATE_FIGURES = ["pm_state_deg", "ugf_state_mhz", "peaking_state_db", "load_state_pf", "feedback_state",
                 "cm_pm_state_deg", "cm_ugf_state_mhz"]
STATES = [1, 0, -1]  # in the bench's order
WORST_OF = {"ugf_mhz": "ugf_state_mhz", "peaking_db": "peaking_state_db", "load_pf": "load_state_pf",
            "feedback_factor": "feedback_state"}
A0 = 10 ** (70 / 20)
CM_GAIN = 100
SWEEP_HZ = [100 * 10 ** (k / 20) for k in range(161)]  # the bench's AC points
UNIT_PF = (1.5 * 9.08 ** 2 + 0.04 * 4 * 9.08) / 1000  # cap_cmim from area and perimeter


def run_case(case, folder, bench=BENCH):
    # benchdeck loads the MOS models alone, and the bench draws its capacitors with the kit's cap_cmim.
    standins = f".lib {CAP_MODELS} cap_typ\n"
    if case:
        standins += (CASES / f"{case}.spice").read_text()
    figures = run_bench(bench, standins, folder, FIGURES + STATE_FIGURES)
    assert all(len(figures[name]) == 1 for name in FIGURES)
    assert all(len(figures[name]) == len(STATES) for name in STATE_FIGURES)
    return {name: values if name in STATE_FIGURES else values[0] for name, values in figures.items()}


# HAND CALCULATION
def pole(frequency):
    return lambda s: 1 / (1 + s / (2 * math.pi * frequency))


def two_pole(gain, first, second):
    return lambda s: gain * pole(first)(s) * pole(second)(s)


def two_pole_crossing(gain, first, second):
    # |T(jw)| = 1 is a quadratic in w^2
    w1, w2 = 2 * math.pi * first, 2 * math.pi * second
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1 ** 2 + 1 / w2 ** 2, 1 - gain ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(w / w1) + math.atan(w / w2)), w / (2e6 * math.pi)


def crossings(loop):
    # Every fall of |T| through 1 from 100 Hz to 10 GHz, bisected from a grid of 1000 points a decade
    grid = [2 * math.pi * 10 ** (2 + k / 1000) for k in range(8001)]
    found = []
    for low, high in zip(grid, grid[1:]):
        if abs(loop(1j * low)) >= 1 > abs(loop(1j * high)):
            for _ in range(50):
                middle = math.sqrt(low * high)
                if abs(loop(1j * middle)) >= 1:
                    low = middle
                else:
                    high = middle
            found.append((180 + math.degrees(cmath.phase(loop(1j * low))), low / (2e6 * math.pi)))
    return found


def peaking(loop):
    closed = [loop(2j * math.pi * frequency) / (1 + loop(2j * math.pi * frequency)) for frequency in SWEEP_HZ]
    return max(20 * math.log10(abs(value)) for value in closed)


def notch_loop(gain, damping, depth):
    w0 = 2 * math.pi * 10e6

    def loop(s):
        band = 2 * damping * w0 * s / (s * s + 2 * damping * w0 * s + w0 * w0)
        return two_pole(gain, 20e3, 100e6)(s) * (1 - (1 - depth) * band)
    return loop


def shelf_loop(gain):
    def loop(s):
        section = (1 + s / (2 * math.pi * 2.5e6)) * pole(50e6)(s)
        return two_pole(gain, 500, 50e6)(s) * section ** 2
    return loop


# TWO-POLE OP AMP
# With 1 ohm outputs the loop gain is f A(s), and f is the one figure the hand calculation takes from the
# run. The network reads about 0.6 degrees more margin in states 1 and -1 than in state 0 near 30 MHz,
# so the zero state is the worst here and lands within 0.1 degree of the hand figure.
@pytest.fixture(scope="module")
def two_pole_run(tmp_path_factory):
    return run_case("loop_two_pole", tmp_path_factory.mktemp("loop_two_pole"))


def test_two_pole_margin_matches_hand(two_pole_run):
    figures = two_pole_run
    gain = figures["feedback_factor"] * A0
    margin, crossover = two_pole_crossing(gain, 20e3, 100e6)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(peaking(two_pole(gain, 20e3, 100e6)), abs=0.01)

    margin, crossover = two_pole_crossing(CM_GAIN, 1e6, 300e6)
    assert figures["cm_pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["cm_ugf_mhz"] == pytest.approx(crossover, rel=2e-3)


# LOAD AND FEEDBACK FACTOR
# Cf in series with Cs is 2 units and the next stage's 2C is 8, with the comparators and the wiring on
# top. The switches' own capacitance adds about 3 % to the load and takes about 2 % from Cf / (Cf + Cs).
def test_load_and_feedback_factor(two_pole_run):
    figures = two_pole_run
    assert figures["load_pf"] == pytest.approx(10 * UNIT_PF + 2 * 0.12 + 0.13, rel=0.05)
    assert figures["feedback_factor"] == pytest.approx(0.5, rel=0.03)


# OUTPUT RESISTANCE
# With 1 kohm outputs neither injection alone gives the loop gain. From the voltage injection alone the
# bench would read 81.4 and 54.0 degrees. The hand calculation takes the load as the capacitance the
# bench prints, and the load's real part (the switches in series with the next stage's capacitors)
# adds about 0.9 degrees of lead at the common-mode crossover.
def test_output_resistance_takes_both_injections(tmp_path):
    figures = run_case("loop_output_1k", tmp_path)
    output_pole = pole(1 / (2 * math.pi * 1e3 * figures["load_pf"] * 1e-12))
    gain = figures["feedback_factor"] * A0
    [(margin, crossover)] = crossings(lambda s: two_pole(gain, 20e3, 200e6)(s) * output_pole(s))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=0.01)

    [(margin, crossover)] = crossings(lambda s: two_pole(CM_GAIN, 1e6, 1e9)(s) * output_pole(s))
    assert figures["cm_pm_deg"] == pytest.approx(margin, abs=1.5)
    assert figures["cm_ugf_mhz"] == pytest.approx(crossover, rel=0.02)


# MARGINS JUST PAST THE LIMITS
# Signoff asks for 60 degrees differential and 45 degrees common mode. Each stand-in has one margin
# 1.5 degrees under its limit and the other 1.5 degrees over, and both tests read the same two runs.
@pytest.fixture(scope="module")
def limit_runs(tmp_path_factory):
    return {case: run_case(case, tmp_path_factory.mktemp(case)) for case in ["loop_pm_58p5", "loop_pm_61p5"]}


@pytest.mark.parametrize("case, second_pole, hand", [
    ("loop_pm_58p5", 43.1e6, 58.5),
    ("loop_pm_61p5", 50.13e6, 61.5),
])
def test_margin_just_past_60_degrees(limit_runs, case, second_pole, hand):
    figures = limit_runs[case]
    gain = figures["feedback_factor"] * A0
    margin, crossover = two_pole_crossing(gain, 20e3, second_pole)
    assert margin == pytest.approx(hand, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert (figures["pm_deg"] > 60) == (hand > 60)
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=2e-3)
    assert figures["peaking_db"] == pytest.approx(peaking(two_pole(gain, 20e3, second_pole)), abs=0.01)


@pytest.mark.parametrize("case, second_pole, hand", [
    ("loop_pm_58p5", 73.3e6, 46.5),
    ("loop_pm_61p5", 62.4e6, 43.5),
])
def test_cm_margin_just_past_45_degrees(limit_runs, case, second_pole, hand):
    figures = limit_runs[case]
    margin, crossover = two_pole_crossing(CM_GAIN, 1e6, second_pole)
    assert margin == pytest.approx(hand, abs=0.05)
    assert figures["cm_pm_deg"] == pytest.approx(margin, abs=0.2)
    assert (figures["cm_pm_deg"] > 45) == (hand > 45)
    assert figures["cm_ugf_mhz"] == pytest.approx(crossover, rel=2e-3)


# WORST DAC STATE
# The stand-ins read the state from the bench's gate nodes. Each state's hand margin takes that state's
# feedback factor, and states 1 and -1 are held to 1 degree for the 0.6 degrees the network adds there.
# The differential worst comes first in one case and last in the other, the common-mode worst in the
# middle and first.
@pytest.mark.parametrize("case, second_poles, cm_second_poles, worst, cm_worst", [
    ("loop_worst_state1", [50e6, 100e6, 200e6], [300e6, 75e6, 150e6], 1, 0),
    ("loop_worst_state_minus1", [200e6, 100e6, 50e6], [75e6, 300e6, 150e6], -1, 1),
])
def test_worst_state_is_the_least(case, second_poles, cm_second_poles, worst, cm_worst, tmp_path):
    figures = run_case(case, tmp_path)
    for index, state in enumerate(STATES):
        margin, crossover = two_pole_crossing(figures["feedback_state"][index] * A0, 20e3, second_poles[index])
        assert figures["pm_state_deg"][index] == pytest.approx(margin, abs=1), state
        assert figures["ugf_state_mhz"][index] == pytest.approx(crossover, rel=2e-3), state
        margin, crossover = two_pole_crossing(CM_GAIN, 1e6, cm_second_poles[index])
        assert figures["cm_pm_state_deg"][index] == pytest.approx(margin, abs=0.2), state
        assert figures["cm_ugf_state_mhz"][index] == pytest.approx(crossover, rel=2e-3), state

    index = STATES.index(worst)
    assert figures["worst_state"] == worst
    assert figures["pm_deg"] == min(figures["pm_state_deg"]) == figures["pm_state_deg"][index]
    for name, state_name in WORST_OF.items():
        assert figures[name] == figures[state_name][index], name

    index = STATES.index(cm_worst)
    assert figures["cm_pm_deg"] == min(figures["cm_pm_state_deg"]) == figures["cm_pm_state_deg"][index]
    assert figures["cm_ugf_mhz"] == figures["cm_ugf_state_mhz"][index]


# LEAST OF TWO CROSSINGS
# The loop gain falls through 0 dB twice in these stand-ins, with the worse margin first on the notch
# and second on the shelf. Near the notch the phase turns quickly between the bench's points, and the
# bench reads that crossing 1.2 degrees high and 0.6 % low in frequency.
@pytest.mark.parametrize("case, loop, worst", [
    ("loop_notch", functools.partial(notch_loop, damping=0.5, depth=0.1), 0),
    ("loop_shelf", shelf_loop, 1),
])
def test_least_of_two_crossings(case, loop, worst, tmp_path):
    figures = run_case(case, tmp_path)
    found = crossings(loop(figures["feedback_factor"] * A0))
    assert len(found) == 2
    margin, crossover = found[worst]
    assert margin < found[1 - worst][0] - 20
    assert figures["pm_deg"] == pytest.approx(margin, abs=2)
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=0.01)


def test_sharp_notch_read_within_1_degree(tmp_path):
    figures = run_case("loop_notch_sharp", tmp_path)
    [(margin, crossover), _] = crossings(notch_loop(figures["feedback_factor"] * A0, damping=0.3, depth=0.2))
    assert figures["ugf_mhz"] == pytest.approx(crossover, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)


# BROKEN PROBES
@pytest.mark.parametrize("old, new", [
    pytest.param("Vdmn oan outn dc 0 ac 0\n", "", id="vdmn_removed"),
    pytest.param("Vdmp oap outp", "Vdmp outp oap", id="vdmp_swapped"),
    pytest.param("Idmp 0 outp", "Idmp 0 oap", id="idmp_on_amp_side"),
    pytest.param("Icmn 0 senn dc 0 ac 0\n", "", id="icmn_removed"),
    pytest.param("Vcmp outp senp", "Vcmp senp outp", id="vcmp_swapped"),
    pytest.param("Icmp 0 senp", "Icmp 0 outp", id="icmp_on_amp_side"),
])
def test_broken_probe_fails(old, new, tmp_path):
    text = BENCH.read_text()
    assert text.count(old) == 1
    deck = tmp_path / "loop.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(BenchError):
        run_case("loop_two_pole", tmp_path, deck)


# BROKEN CELLS
@pytest.mark.parametrize("case", ["", "loop_misnamed", "loop_wrong_ports", "loop_truncated"])
def test_broken_cell_fails(case, tmp_path):
    with pytest.raises(BenchError):
        run_case(case, tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^pm_deg\s*=", log, re.MULTILINE)


# A cell without a node named cmfb leaves the bench driving a top-level node of that name, while the
# cell's own CMFB node floats in the operating points and AC runs.
def test_cell_without_cmfb_node_fails(tmp_path):
    with pytest.raises(BenchError, match="the DC loop leaves the output common mode"):
        run_case("loop_cmfb_misnamed", tmp_path)


# CASES JUST PAST THE BENCH'S OWN CHECKS
# Each check has a case just inside its limit and one just past it. Where one stand-in is inside two
# limits at once, both inside tests read its one run, to keep the CPU time down.
CHECK_FIGURES = ["output_cm_drift_mv", "output_cm_end_v", "cmfb_end_v", "cmfb_v", "cm_loop_miss_mv",
                 "cmfb_shift_mv", "probe_miss_mv", "cmfb_step_mv", "held_cm_shift_mv", "output_cm_v",
                 "output_diff_v", "flip_vgs_v", "next_input_vgs_v"]
GATE_SOURCES = {"flip": ["Egflipp gflipp outp vdd 0 1", "Egflipn gflipn outn vdd 0 1"],
                "next_input": ["Egnsp gnsp outp vdd 0 1", "Egnsn gnsn outn vdd 0 1"]}


def run_check_case(case, folder, bench=BENCH):
    standins = f".lib {CAP_MODELS} cap_typ\n" + (CASES / f"{case}.spice").read_text()
    figures = run_bench(bench, standins, folder, FIGURES + STATE_FIGURES + CHECK_FIGURES)
    return {name: values if len(values) > 1 else values[0] for name, values in figures.items()}


def run_past_case(case, folder, match, bench=BENCH):
    # run_bench raises before it returns the figures, so a failing case's figures are read from its log.
    with pytest.raises(BenchError, match=match) as error:
        run_check_case(case, folder, bench)
    log = (Path(folder) / "run.log").read_text()
    figures = {}
    for name in CHECK_FIGURES + STATE_FIGURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        assert values, name
        figures[name] = [float(value) for value in values]
    return str(error.value), figures


def gate_bench(folder, gains):
    text = BENCH.read_text()
    for switch, gain in gains.items():
        for line in GATE_SOURCES[switch]:
            assert text.count(line) == 1
            text = text.replace(line, line[:-1] + str(gain))
    deck = Path(folder) / "loop.sp"
    deck.write_text(text)
    return deck


# OUTPUT COMMON-MODE DRIFT AND HELD OPERATING POINT
@pytest.fixture(scope="module")
def drift_held_run(tmp_path_factory):
    return run_check_case("loop_drift_0p8mv_held_1p8mv", tmp_path_factory.mktemp("loop_drift_0p8mv_held_1p8mv"))


def test_drift_0p8mv_passes(drift_held_run):
    assert drift_held_run["output_cm_drift_mv"] == pytest.approx(0.8, abs=0.02)


# The DC loop meets the transient's lag of 0.038 mV with x1.cmfb moved by 101/80 of it.
def test_drift_1p2mv_fails(tmp_path):
    message, figures = run_past_case("loop_drift_1p2mv", tmp_path,
                                     r"the output common mode still moves by 1\.\d+ mV a period after 60 periods")
    assert message.count("Error") == 1
    assert figures["output_cm_drift_mv"] == [pytest.approx(1.2, abs=0.01)]
    assert figures["cmfb_shift_mv"] == [pytest.approx(0.048, abs=0.005)]
    assert figures["held_cm_shift_mv"] == [pytest.approx(0, abs=0.001)]


def test_held_1p8mv_passes(drift_held_run):
    assert drift_held_run["held_cm_shift_mv"] == pytest.approx(1.8, abs=0.005)
    assert drift_held_run["cm_loop_miss_mv"] < 0.001
    held = drift_held_run["output_cm_end_v"] + 1.8e-3
    assert drift_held_run["output_cm_v"] == [pytest.approx(held, abs=1e-5)] * len(STATES)


def test_held_2p2mv_fails(tmp_path):
    message, figures = run_past_case(
        "loop_held_2p2mv", tmp_path, r"the held operating point moves the output common mode by 2\.\d+ mV from the transient")
    assert message.count("Error") == 1
    assert figures["held_cm_shift_mv"] == [pytest.approx(2.2, abs=0.005)]
    assert figures["output_cm_drift_mv"] == [pytest.approx(0, abs=0.01)]


# DC LOOP AGAINST LEAKAGE
# The node leaks 70 pA through 10 Gohm. x1.cmfb droops over the amplify phase of the transient, which
# the DC loop's operating point does not share.
@pytest.fixture(scope="module")
def leak_cm_run(tmp_path_factory):
    return run_check_case("loop_leak_cm_45mv", tmp_path_factory.mktemp("loop_leak_cm_45mv"))


def test_dc_loop_supplies_the_leak(leak_cm_run):
    assert leak_cm_run["cmfb_v"] == pytest.approx(0.7, abs=2e-4)
    assert leak_cm_run["cmfb_shift_mv"] < 0.1
    assert leak_cm_run["cm_loop_miss_mv"] < 0.001
    assert leak_cm_run["held_cm_shift_mv"] < 0.001


# CMFB NODE WITHOUT CONTROL AND IN THE WRONG SENSE
def test_inert_cmfb_node_fails(tmp_path):
    message, figures = run_past_case("loop_cmfb_inert", tmp_path,
                                     r"the DC loop leaves the output common mode 2 mV from a target 2 mV lower")
    assert message.count("Error") == 1
    assert figures["cmfb_end_v"] == [pytest.approx(0.7, abs=1e-6)]


def test_wrong_sense_fails(tmp_path):
    message, figures = run_past_case("loop_cmfb_wrong_sense", tmp_path,
                                     r"x1\.cmfb does not rise as the output common mode is lowered")
    assert message.count("Error") == 1
    assert figures["cmfb_step_mv"] == [pytest.approx(-2 * 101 / 80, rel=0.01)]


# OUTPUT COMMON MODE IN EACH DAC STATE
def test_output_cm_45mv_passes(leak_cm_run):
    assert leak_cm_run["output_cm_v"] == [pytest.approx(0.645, abs=1e-4)] * len(STATES)


def test_output_cm_55mv_in_state_minus1_fails(tmp_path):
    message, figures = run_past_case("loop_cm_55mv_state_minus1", tmp_path,
                                     r"the output common mode sits at 0\.65[45]\d* V in the -1 state")
    assert message.count("the output common mode sits at") == 1
    assert figures["output_cm_v"] == [pytest.approx(value, abs=1e-4) for value in [0.645, 0.645, 0.655]]


# DIFFERENTIAL OUTPUT AND PEAK LOOP GAIN
# The bench does not print the peak loop gain, so the inside case is judged by the crossover and by the
# closed loop's gain where the loop gain is flat, both from the hand figure of 22 dB.
@pytest.fixture(scope="module")
def diff_peak_run(tmp_path_factory):
    return run_check_case("loop_diff_8mv_peak_22db", tmp_path_factory.mktemp("loop_diff_8mv_peak_22db"))


def test_differential_output_8mv_passes(diff_peak_run):
    assert diff_peak_run["output_diff_v"] == [pytest.approx(8e-3, abs=2e-6)] * len(STATES)


def test_differential_output_12mv_fails(tmp_path):
    message, figures = run_past_case("loop_diff_12mv", tmp_path, r"the differential output sits at 0\.0119\d* V in the 1 state")
    assert message.count("the differential output sits at") == len(STATES)
    assert figures["output_diff_v"] == [pytest.approx(11.996e-3, abs=2e-6)] * len(STATES)


@pytest.mark.parametrize("case, gain_db", [("loop_diff_8mv_peak_22db", 22), ("loop_peak_18db", 18)])
def test_peak_loop_gain_just_past_20db(case, gain_db, request, tmp_path):
    if gain_db > 20:
        figures = request.getfixturevalue("diff_peak_run")
    else:
        _, figures = run_past_case(case, tmp_path, r"the loop gain never exceeds 20 dB in the 1 state")
    gain = figures["feedback_state"][STATES.index(0)] * {22: 25.65, 18: 16.18}[gain_db]
    assert 20 * math.log10(gain) == pytest.approx(gain_db, abs=0.01)
    margin, crossover = two_pole_crossing(gain, 1e6, 100e6)
    state = STATES.index(0)
    assert figures["ugf_state_mhz"][state] == pytest.approx(crossover, rel=5e-3)
    assert figures["pm_state_deg"][state] == pytest.approx(margin, abs=1)
    assert figures["peaking_state_db"][state] == pytest.approx(peaking(two_pole(gain, 1e6, 100e6)), abs=0.01)


# SWITCH GATE DRIVE
# The gates come from ideal sources in the bench, so the cases edit their gain in a copy, 0.92 and 0.88
# of VDD for 1.104 and 1.056 V against the limit of 1.08 V.
def test_gate_drive_0p92_vdd_passes(tmp_path):
    figures = run_check_case("loop_two_pole", tmp_path, gate_bench(tmp_path, {"flip": 0.92, "next_input": 0.92}))
    assert figures["flip_vgs_v"] == [pytest.approx(1.104, abs=1e-6)] * len(STATES)
    assert figures["next_input_vgs_v"] == [pytest.approx(1.104, abs=1e-6)] * len(STATES)


def test_gate_drive_0p88_vdd_fails(tmp_path):
    deck = gate_bench(tmp_path, {"flip": 0.88, "next_input": 0.88})
    message, figures = run_past_case("loop_two_pole", tmp_path, r"the flip switch has only 1\.056 V of gate drive", deck)
    assert message.count("the flip switch has only 1.056 V of gate drive") == len(STATES)
    assert message.count("the next stage's input switch has only 1.056 V of gate drive") == len(STATES)
    assert figures["flip_vgs_v"] == figures["next_input_vgs_v"] == [pytest.approx(1.056, abs=1e-6)] * len(STATES)


# DC LOOP SHARED WITH THE OPAMP BENCH
# The stand-in cases of tests/test_opamp_bench.py take the DC loop's checks just past their limits, so
# the loop bench must hold the same lines.
def dc_loop_text(bench):
    text = bench.read_text()
    element = re.search(r"^\* CMFB DC LOOP\n.*?^\.ic v\(x1\.cmfb\) = \{cmfb_start\}$", text,
                        re.MULTILINE | re.DOTALL)
    control = re.search(r"^\* OPERATING POINT ON THE DC LOOP\n.*?^\* SENSE OF THE CMFB NODE\n.*?\n\n", text,
                        re.MULTILINE | re.DOTALL)
    assert element and control
    return element[0], control[0]


def test_dc_loop_is_the_opamp_benchs():
    assert dc_loop_text(BENCH) == dc_loop_text(BENCH.parent / "opamp.sp")


# AC AND TRANSIENT WITHOUT THE DC LOOP
# The stand-in's common-mode loop runs through the CMFB node, so the loop gain from 100 Hz reads the
# node's AC voltage. The loop gains and the transient's values are the same with ten times the
# inductance, and a 1 GH inductor would move the common-mode loop gain by 0.3 % at 100 Hz.
INDUCTOR = "Lcmloop cmseries x1.cmfb 1e13\n"


@pytest.fixture(scope="module")
def inductor_runs(tmp_path_factory):
    runs = {}
    for inductor in ["1e13", "1e14", "1e9"]:
        folder = tmp_path_factory.mktemp(f"capacitive_{inductor}")
        text = BENCH.read_text()
        assert text.count(INDUCTOR) == 1
        deck = folder / "loop.sp"
        deck.write_text(text.replace(INDUCTOR, f"Lcmloop cmseries x1.cmfb {inductor}\n"))
        figures = run_check_case("loop_cmfb_capacitive", folder, deck)
        for kind in ["loop_gain", "cm_loop_gain"]:
            for state in STATES:
                rows = [line.split() for line in (folder / f"{kind}_state{state}.txt").read_text().splitlines()]
                assert float(rows[0][0]) == pytest.approx(100) and len(rows) > 100
                figures[kind, state] = [complex(float(row[1]), float(row[2])) for row in rows]
        runs[inductor] = figures
    return runs


def test_ac_does_not_see_the_dc_loop(inductor_runs):
    nominal, larger, small = inductor_runs["1e13"], inductor_runs["1e14"], inductor_runs["1e9"]
    margin, crossover = two_pole_crossing(CM_GAIN, 1e6, 300e6)
    assert nominal["cm_pm_deg"] == pytest.approx(margin, abs=0.2)
    assert nominal["cm_ugf_mhz"] == pytest.approx(crossover, rel=2e-3)
    for kind in ["loop_gain", "cm_loop_gain"]:
        for state in STATES:
            change = max(abs(other / value - 1) for value, other in zip(nominal[kind, state], larger[kind, state]))
            assert change < 1e-5, (kind, state)
    for state in STATES:
        assert abs(small["cm_loop_gain", state][0] / nominal["cm_loop_gain", state][0] - 1) > 2e-3


def test_transient_does_not_see_the_dc_loop(inductor_runs):
    for name in ["cmfb_end_v", "output_cm_end_v", "output_cm_drift_mv"]:
        assert len({runs[name] for runs in inductor_runs.values()}) == 1, name
