import math
import re
from pathlib import Path

import pytest

from benchdeck import FIGURE, BenchError, run_bench

BENCH = Path(__file__).parent.parent / "mdac" / "benches" / "opamp.sp"
CASES = Path(__file__).parent / "cases"
FIGURES = ["output_cm_end_v", "cmfb_end_v", "cmfb_v", "cm_loop_miss_mv", "cmfb_shift_mv", "probe_miss_mv",
           "cmfb_step_mv", "input_cm_v", "vcmi_v", "output_cm_v", "input_cm_error_mv", "dc_gain_db",
           "swing_gain_db", "swing_weakest_v", "output_cm_neg_v", "output_cm_pos_v", "output_cm_drift_mv"]
SWING_LOSS_DB = 20 * math.log10(0.5)
INDUCTOR = "Lcmloop cmseries x1.cmfb 1e13\n"


def run_case(case, folder, cm_shift=None, inductor=None):
    deck = BENCH
    if cm_shift is not None or inductor is not None:
        text = BENCH.read_text()
        if cm_shift is not None:
            # signoff puts a swept parameter after the deck, where it overrides the deck's own default.
            text = text.replace("\n.end\n", f"\n.param cm_shift={cm_shift}\n.end\n")
        if inductor is not None:
            assert text.count(INDUCTOR) == 1
            text = text.replace(INDUCTOR, f"Lcmloop cmseries x1.cmfb {inductor}\n")
        deck = folder / "opamp.sp"
        deck.write_text(text)
    standins = (CASES / f"{case}.spice").read_text() if case else ""
    figures = run_bench(deck, standins, folder, FIGURES)
    return {name: values[0] for name, values in figures.items()}


def logged(folder, name):
    values = [match[2] for match in map(FIGURE.match, (folder / "run.log").read_text().splitlines())
              if match and match[1] == name]
    return [float(value) for value in values]


def failure(folder, case, match, **options):
    # run_bench raises before it returns the figures, so a failing case's figures are read from its log.
    with pytest.raises(BenchError, match=match) as error:
        run_case(case, folder, **options)
    return str(error.value)


# FLAT GAIN
# The CMFB settles where 0.9 V - 0.8 * V(cmfb) equals VCM.
def test_flat_gain(tmp_path):
    figures = run_case("ota_flat_70db", tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(70, abs=0.05)
    assert figures["swing_gain_db"] == pytest.approx(70, abs=0.05)
    assert figures["cmfb_end_v"] == pytest.approx(0.375, abs=1e-4)
    assert figures["cmfb_v"] == pytest.approx(0.375, abs=1e-4)
    assert figures["output_cm_end_v"] == pytest.approx(0.6, abs=1e-4)
    assert figures["cm_loop_miss_mv"] < 1e-3
    assert figures["cmfb_step_mv"] == pytest.approx(2 / 0.8, rel=0.01)
    assert figures["vcmi_v"] == pytest.approx(0.35, abs=1e-6)
    assert figures["input_cm_v"] == pytest.approx(0.35, abs=1e-4)
    assert figures["input_cm_error_mv"] < 0.1
    assert figures["output_cm_neg_v"] == pytest.approx(0.6, abs=5e-4)
    assert figures["output_cm_pos_v"] == pytest.approx(0.6, abs=5e-4)
    assert figures["output_cm_drift_mv"] < 0.01


# GAIN OVER THE SWING
# The incremental gain of these stand-ins is A0 * sqrt(1 -+ 1.5 * Vod), half of A0 at one end of
# +-0.5 V and 1.32 A0 at the other. Their output common mode moves by 0.02 V per volt of Vod,
# because the bench holds the input common mode.
@pytest.mark.parametrize("case, weakest", [
    ("ota_weak_positive", 0.5),
    ("ota_weak_negative", -0.5),
])
def test_swing_gain_takes_the_weakest_point(case, weakest, tmp_path):
    figures = run_case(case, tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(80, abs=0.05)
    assert figures["swing_gain_db"] == pytest.approx(80 + SWING_LOSS_DB, abs=0.05)
    assert figures["swing_weakest_v"] == pytest.approx(weakest, abs=1e-6)
    assert figures["vcmi_v"] == pytest.approx(0.42, abs=1e-6)
    assert figures["input_cm_v"] == pytest.approx(0.42, abs=1e-4)
    assert figures["output_cm_neg_v"] == pytest.approx(0.59, abs=5e-4)
    assert figures["output_cm_pos_v"] == pytest.approx(0.61, abs=5e-4)


# INPUT COMMON-MODE SHIFT
# The stand-in's output common mode rises by 0.2 V per volt of input common mode, so the CMFB
# settles 0.25 * cm_shift higher, and the held operating point must keep the shift.
@pytest.mark.parametrize("cm_shift", [-0.042, 0, 0.042])
def test_cm_shift_moves_the_input_common_mode(cm_shift, tmp_path):
    figures = run_case("ota_flat_70db", tmp_path, cm_shift)
    assert figures["input_cm_v"] == pytest.approx(0.35 + cm_shift, abs=1e-4)
    assert figures["cmfb_v"] == pytest.approx(0.375 + 0.25 * cm_shift, abs=1e-4)
    assert figures["input_cm_error_mv"] < 0.1
    assert figures["dc_gain_db"] == pytest.approx(70, abs=0.05)


# DC LOOP AGAINST LEAKAGE
# The node leaks 37.5 pA through 10 Gohm, which the DC loop supplies through its inductor.
def test_dc_loop_supplies_the_leak(tmp_path):
    figures = run_case("ota_leaky_cmfb", tmp_path)
    assert figures["cmfb_v"] == pytest.approx(0.375, abs=1e-4)
    assert figures["cmfb_shift_mv"] < 1e-3
    assert figures["output_cm_v"] == pytest.approx(figures["output_cm_end_v"], abs=1e-6)
    assert figures["input_cm_error_mv"] < 0.1
    assert figures["dc_gain_db"] == pytest.approx(70, abs=0.05)


# INPUT COMMON-MODE ERROR
# These stand-ins move their output common mode in the amplify state alone, which the CMFB
# cannot see while PH1 is high. The level shift would carry the move to the inputs one for one.
def test_input_cm_error_within_limit(tmp_path):
    figures = run_case("ota_cm_8mv", tmp_path)
    assert figures["input_cm_error_mv"] == pytest.approx(8, abs=0.1)
    assert figures["output_cm_v"] == pytest.approx(0.608, abs=1e-4)
    assert figures["input_cm_v"] == pytest.approx(0.35, abs=1e-4)


@pytest.mark.parametrize("case, output_cm", [
    ("ota_cm_12mv", 0.612),
    ("ota_cm_minus12mv", 0.588),
])
def test_input_cm_error_over_limit_fails(case, output_cm, tmp_path):
    with pytest.raises(BenchError, match="input common mode"):
        run_case(case, tmp_path)
    assert logged(tmp_path, "input_cm_error_mv") == [pytest.approx(12, abs=0.1)]
    assert logged(tmp_path, "output_cm_v") == [pytest.approx(output_cm, abs=1e-4)]


# INVERTED OP AMP
def test_swapped_outputs_fail(tmp_path):
    with pytest.raises(BenchError, match="positive feedback"):
        run_case("ota_swapped_outputs", tmp_path)


# BROKEN CELLS
@pytest.mark.parametrize("case", ["", "ota_misnamed", "ota_wrong_ports", "ota_truncated"])
def test_broken_cell_fails(case, tmp_path):
    with pytest.raises(BenchError):
        run_case(case, tmp_path)
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^dc_gain_db\s*=", log, re.MULTILINE)


# OFFSET OF THE OPERATING POINT
# These stand-ins put the output common mode 0.72 or 0.88 mV off in the operating points alone. The DC loop
# must bring it back to the transient's value through x1.cmfb, at 0.8 V/V, which moves the node 0.9 or
# 1.1 mV from where the transient left it, against the bench's limit of 1 mV.
@pytest.mark.parametrize("case, shift", [("ota_cmfb_shift_0p9mv", 0.9e-3), ("ota_cmfb_shift_minus0p9mv", -0.9e-3)])
def test_dc_loop_takes_back_an_offset(case, shift, tmp_path):
    figures = run_case(case, tmp_path)
    assert figures["output_cm_v"] == pytest.approx(figures["output_cm_end_v"], abs=5e-6)
    assert figures["cmfb_end_v"] == pytest.approx(0.375, abs=1e-5)
    assert figures["cmfb_v"] == pytest.approx(0.375 + shift, abs=5e-6)
    assert figures["cmfb_shift_mv"] == pytest.approx(0.9, abs=0.005)


@pytest.mark.parametrize("case, sign", [("ota_cmfb_shift_1p1mv", 1), ("ota_cmfb_shift_minus1p1mv", -1)])
def test_cmfb_shift_past_1mv_fails(case, sign, tmp_path):
    message = failure(tmp_path, case, r"the DC loop puts x1\.cmfb 1\.09\d* mV from the transient's value")
    assert message.count("Error") == 1
    assert logged(tmp_path, "cmfb_v") == [pytest.approx(0.375 + sign * 1.1e-3, abs=5e-6)]
    assert logged(tmp_path, "cm_loop_miss_mv") == [pytest.approx(0, abs=0.005)]


# OUTPUT COMMON MODE OUT OF THE DC LOOP'S REACH
# x1.cmfb moves these stand-ins' output common mode by 0.8 mV at most, against an offset of 1.7 or 1.9 mV
# in either direction, so the DC loop stops 0.9 or 1.1 mV short. The node then runs far from where the
# transient left it, and that check fails in every case.
@pytest.mark.parametrize("case, miss", [
    ("ota_cm_miss_0p9mv", 0.9),
    ("ota_cm_miss_1p1mv", 1.1),
    ("ota_cm_miss_minus0p9mv", 0.9),
    ("ota_cm_miss_minus1p1mv", 1.1),
])
def test_cm_loop_miss_just_past_1mv(case, miss, tmp_path):
    message = failure(tmp_path, case, r"the DC loop puts x1\.cmfb")
    found = re.search(r"^Error: the DC loop leaves the output common mode \S+ mV from the transient's$", message,
                      re.MULTILINE)
    assert bool(found) == (miss > 1)
    assert logged(tmp_path, "cm_loop_miss_mv") == [pytest.approx(miss, abs=0.005)]


# SENSE PROBE
# For a target 2 mV lower x1.cmfb can lower these stand-ins' output common mode by 1.1 or 0.9 mV only.
def test_probe_miss_0p9mv_passes(tmp_path):
    figures = run_case("ota_probe_miss_0p9mv", tmp_path)
    assert figures["probe_miss_mv"] == pytest.approx(0.9, abs=0.005)
    assert figures["cm_loop_miss_mv"] < 1e-3


def test_probe_miss_1p1mv_fails(tmp_path):
    message = failure(tmp_path, "ota_probe_miss_1p1mv",
                      r"the DC loop leaves the output common mode 1\.1\d* mV from a target 2 mV lower")
    assert message.count("Error") == 1
    assert logged(tmp_path, "probe_miss_mv") == [pytest.approx(1.1, abs=0.005)]


# A CMFB NODE THAT DOES NOT CONTROL THE OUTPUTS
# The transient leaves x1.cmfb where it started, and the output common mode already sits at its target,
# so only the probe can tell.
def test_inert_cmfb_node_fails(tmp_path):
    message = failure(tmp_path, "ota_cmfb_inert",
                      r"the DC loop leaves the output common mode 2 mV from a target 2 mV lower")
    assert message.count("Error") == 1
    assert logged(tmp_path, "cmfb_end_v") == [pytest.approx(0.7, abs=1e-6)]


# WRONG SENSE
# The DC loop finds the unstable balance, where the output common mode meets its target, and the probe
# then lowers x1.cmfb.
def test_wrong_sense_fails(tmp_path):
    message = failure(tmp_path, "ota_cmfb_wrong_sense", r"x1\.cmfb does not rise as the output common mode is lowered")
    assert message.count("Error") == 1
    assert logged(tmp_path, "cmfb_step_mv") == [pytest.approx(-2.5, rel=0.01)]


# DRIVE GAP
# A current drawn from x1.cmfb in the operating points flows through the bench's 1 kohm, 0.9 uA for
# 0.9 mV and 1.1 uA for 1.1 mV against the limit of 1 mV.
def test_drive_gap_0p9mv_passes(tmp_path):
    figures = run_case("ota_drive_gap_0p9mv", tmp_path)
    assert figures["cmfb_v"] == pytest.approx(0.375, abs=1e-5)


def test_drive_gap_1p1mv_fails(tmp_path):
    message = failure(tmp_path, "ota_drive_gap_1p1mv", r"x1\.cmfb sits 1\.1\d* mV from the DC loop's drive")
    assert set(re.findall(r"^Error: (.*)$", message, re.MULTILINE)) == {
        "x1.cmfb sits 1.1 mV from the DC loop's drive, so the operating point is no DC solution or the node draws over 1 uA"}


# SWEEP OF THE LOOP GAIN
# The stand-in has no DC solution once the loop gain passes 450, and the sweep stops at 400.
def test_sweep_that_stops_fails(tmp_path):
    message = failure(tmp_path, "ota_sweep_stops", r"the DC loop's sweep stopped at a gain of 400")
    assert message.count("sweep stopped") == 2


# AC AND TRANSIENT WITHOUT THE DC LOOP
# The stand-in's CMFB node sits on sense capacitors of unequal halves, so that the gain at 10 Hz reads
# the node's AC voltage: 69.40 dB with nothing else on the node, 70 dB with the node grounded. The
# gain and the transient's values are the same with ten times the inductance, and a 1 GH inductor
# would move the gain by 0.17 dB.
@pytest.fixture(scope="module")
def inductor_runs(tmp_path_factory):
    return {inductor: run_case("ota_cmfb_capacitive", tmp_path_factory.mktemp(f"capacitive_{inductor}"),
                               inductor=inductor) for inductor in ["1e13", "1e14", "1e9"]}


def test_ac_does_not_see_the_dc_loop(inductor_runs):
    nominal, larger, small = inductor_runs["1e13"], inductor_runs["1e14"], inductor_runs["1e9"]
    assert nominal["dc_gain_db"] == pytest.approx(70 + 20 * math.log10(14 / 15), abs=0.01)
    assert larger["dc_gain_db"] == pytest.approx(nominal["dc_gain_db"], abs=1e-3)
    assert larger["swing_gain_db"] == pytest.approx(nominal["swing_gain_db"], abs=1e-3)
    assert abs(small["dc_gain_db"] - nominal["dc_gain_db"]) > 0.1


def test_transient_does_not_see_the_dc_loop(inductor_runs):
    for name in ["cmfb_end_v", "output_cm_end_v", "output_cm_drift_mv"]:
        assert len({runs[name] for runs in inductor_runs.values()}) == 1, name
