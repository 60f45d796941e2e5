import math
import re
from pathlib import Path

import pytest

from benchdeck import FIGURE, BenchError, run_bench

BENCH = Path(__file__).parent.parent / "mdac" / "benches" / "opamp.sp"
CASES = Path(__file__).parent / "cases"
FIGURES = ["cmfb_v", "cmfb_hold_v", "input_cm_v", "vcmi_v", "output_cm_v", "input_cm_error_mv", "dc_gain_db",
           "swing_gain_db", "swing_weakest_v", "output_cm_neg_v", "output_cm_pos_v", "output_cm_drift_mv"]
SWING_LOSS_DB = 20 * math.log10(0.5)


def run_case(case, folder, cm_shift=None):
    deck = BENCH
    if cm_shift is not None:
        # signoff puts a swept parameter after the deck, where it overrides the deck's own default.
        deck = folder / "opamp.sp"
        deck.write_text(BENCH.read_text().replace("\n.end\n", f"\n.param cm_shift={cm_shift}\n.end\n"))
    standins = (CASES / f"{case}.spice").read_text() if case else ""
    figures = run_bench(deck, standins, folder, FIGURES)
    return {name: values[0] for name, values in figures.items()}


def logged(folder, name):
    values = [match[2] for match in map(FIGURE.match, (folder / "run.log").read_text().splitlines())
              if match and match[1] == name]
    return [float(value) for value in values]


# FLAT GAIN
# The CMFB settles where 0.3 V + 0.8 * V(cmfb) equals VCM.
def test_flat_gain(tmp_path):
    figures = run_case("ota_flat_70db", tmp_path)
    assert figures["dc_gain_db"] == pytest.approx(70, abs=0.05)
    assert figures["swing_gain_db"] == pytest.approx(70, abs=0.05)
    assert figures["cmfb_v"] == pytest.approx(0.375, abs=1e-4)
    assert figures["cmfb_hold_v"] == pytest.approx(0.375, abs=1e-4)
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
# settles 0.25 * cm_shift lower, and the held operating point must keep the shift.
@pytest.mark.parametrize("cm_shift", [-0.042, 0, 0.042])
def test_cm_shift_moves_the_input_common_mode(cm_shift, tmp_path):
    figures = run_case("ota_flat_70db", tmp_path, cm_shift)
    assert figures["input_cm_v"] == pytest.approx(0.35 + cm_shift, abs=1e-4)
    assert figures["cmfb_v"] == pytest.approx(0.375 - 0.25 * cm_shift, abs=1e-4)
    assert figures["input_cm_error_mv"] < 0.1
    assert figures["dc_gain_db"] == pytest.approx(70, abs=0.05)


# CMFB HOLD AGAINST LEAKAGE
# With 10 Gohm from the node to VSS, the hold source must sit 101 times above the node.
def test_hold_corrects_for_leakage(tmp_path):
    figures = run_case("ota_leaky_cmfb", tmp_path)
    assert figures["cmfb_v"] == pytest.approx(0.375, abs=1e-4)
    assert figures["cmfb_hold_v"] == pytest.approx(0.375 * 101, rel=1e-3)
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
