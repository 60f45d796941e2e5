import math
from pathlib import Path

import pytest

from mdac.sizing import SizingError, settling
from mdac.sizing.loop_model import OperatingPoint

NETLIST = Path(__file__).parent.parent / "build" / "spice" / "mdac_ota.spice"
WINDOW = 23.5e-9
FRACTION = 3e-4

# Rising edge held by the second stage: 150 uA into 0.77 + 2.3 pF, 0.36 V in 7.37 ns
CASE = dict(step=0.36, first_stage_current=85e-6, load_current=150e-6, cc=0.77e-12, load=2.3e-12)


def crossover_for(total):
    slew = CASE["step"] * (CASE["cc"] + CASE["load"]) / CASE["load_current"]
    return math.log(1 / FRACTION) / (2 * math.pi * (total - slew - settling.DAC_TIME))


def budget(**change):
    values = dict(CASE, crossover=crossover_for(WINDOW), fraction=FRACTION, window=WINDOW)
    values.update(change)
    return settling.settling_budget(**values)


# WINDOW LIMIT

def test_just_inside_the_window_closes():
    result = budget(crossover=crossover_for(WINDOW * 0.999))
    assert result.total == pytest.approx(WINDOW * 0.999)
    assert result.closes


def test_just_past_the_window_fails():
    result = budget(crossover=crossover_for(WINDOW * 1.001))
    assert result.total == pytest.approx(WINDOW * 1.001)
    assert not result.closes


def test_slewing_term_is_the_hand_figure():
    label, value = budget().terms[0]
    assert "rising" in label
    assert value == pytest.approx(0.36 * 3.07e-12 / 150e-6, rel=1e-9, abs=0)


# SLOWEST EDGE

def test_rising_edge_limited_by_the_first_stage():
    rates = settling.slew_rates(40e-6, 400e-6, 0.77e-12, 2.3e-12)
    assert rates["rising"] == pytest.approx(40e-6 / 0.77e-12)
    assert rates["falling"] == pytest.approx(40e-6 / 0.77e-12)


@pytest.mark.parametrize("rates, slowest", [({"rising": 5e7, "falling": 1e8}, "rising"),
                                            ({"rising": 1e8, "falling": 5e7}, "falling")])
def test_slowest_edge_in_both_orders(rates, slowest):
    assert settling.slowest_edge(rates) == slowest


# GARBLED INPUTS

@pytest.mark.parametrize("change", [dict(load_current="150u"), dict(cc=-0.7e-12), dict(crossover=float("nan")),
                                    dict(fraction=1.5)])
def test_garbled_input_is_refused(change):
    with pytest.raises(SizingError):
        budget(**change)


def test_other_corner_is_refused():
    point = OperatingPoint("case", "tt", 27.0, 1.2, {})
    with pytest.raises(SizingError, match="slow_hot"):
        settling.settling_from_point(point)


# OP AMP AT SLOW_HOT

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the op amp needs about 26.4 ns at slow_hot, 7.0 ns of it slewing on the rising edge "
                          "with 157 uA in the second stage's load")
def test_op_amp_settles_in_the_window(tmp_path):
    result = settling.run_settling(tmp_path, NETLIST)
    assert result.budget.closes, settling.note_lines(result)
