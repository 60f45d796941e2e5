import math
from pathlib import Path

import pytest

from mdac.sizing import SizingError, settling
from mdac.sizing.loop_model import OperatingPoint

NETLIST = Path(__file__).parent.parent / "build" / "spice" / "mdac_ota.spice"
CASES = Path(__file__).parent / "cases"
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


# BENCH RESULT
def test_bench_result_is_read():
    bench = settling.read_bench_result()
    assert set(bench.figures) == set(settling.BENCH_FIGURES)
    assert "signoff sim signoff/mdac.toml settling --schematic" in bench.run
    assert bench.command.startswith("python -m mdac.sizing.bench_result")


@pytest.mark.parametrize("case", ["settling_bench_garbled.json", "settling_bench_no_slope.json",
                                  "settling_bench_tt.json", "settling_bench_missing.json"])
def test_bad_bench_result_is_refused(case):
    with pytest.raises(SizingError):
        settling.read_bench_result(CASES / case)


def test_bench_slope_sets_the_slewing_term():
    label, value = budget(slope=56e6).terms[0]
    assert "settling bench" in label
    assert value == pytest.approx(0.36 / 56e6, rel=1e-9, abs=0)


# OP AMP AT SLOW_HOT
@pytest.fixture(scope="module")
def slow_hot(tmp_path_factory):
    return settling.run_settling(tmp_path_factory.mktemp("settling"), NETLIST)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the op amp needs 27.0 ns at slow_hot with the bench's step and slope: 5.6 ns slewing "
                          "0.318 V at 57 V/us, 0.5 ns DAC and 8.11 time constants of 2.58 ns (61.7 MHz)")
def test_op_amp_settles_in_the_window(slow_hot):
    assert slow_hot.budget.closes, settling.note_lines(slow_hot)


# HELD TO THE SETTLING BENCH (DR-31)
# The bench's slew time runs from PH2 rise to where the rising side's slope has fallen to 1/e of its
# slewing slope, so it spans the sizing's slewing and DAC terms. Its settling time runs from PH2 rise
# until the differential output stays within 0.03 % of Vref of its 500 ns value, as the sizing's total.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the sizing's total is 27.0 ns at slow_hot against the bench's 21.0 ns (28 % long): its "
                          "8.11 time constants of 2.58 ns settle from the whole of Vref, while after slewing "
                          "much less is left")
def test_settling_time_held_to_the_bench(slow_hot):
    bench = slow_hot.bench.figures["settle_ns"] * 1e-9
    assert slow_hot.budget.total == pytest.approx(bench, rel=0.1)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="the bench slews for 7.24 ns from PH2 rise at slow_hot, the sizing's step over slope "
                          "and DAC terms give 6.08 ns (16 % short): the rising side leaves the ramp gradually "
                          "and starts about 1 ns late, after the kick at PH2 rise")
def test_slew_time_held_to_the_bench(slow_hot):
    bench = slow_hot.bench.figures["slew_ns"] * 1e-9
    assert slow_hot.slew_time == pytest.approx(bench, rel=0.1)


# HAND ESTIMATE FROM THE LOOP BENCH
# The loop gain is taken as two poles, one at the origin and one where the loop bench's margin puts it,
# scaled to cross over at the loop bench's crossover. The closed loop is then second order, and its
# slower decay rate takes the differential error left at the end of slewing, twice the bench's slope over
# the crossover's angular frequency, to the PH2E fall. At slow_hot on the schematic the estimate is
# 0.013 LSB against the bench's 0.0086 LSB. A time constant off by 2 moves it by a factor of about 50,
# and the test allows a factor of 3.
def hand_error_lsb(bench):
    crossover = 2 * math.pi * bench.loop["ugf_mhz"] * 1e6
    second = crossover / math.tan(math.radians(90 - bench.loop["pm_deg"]))
    gain = crossover * math.sqrt(1 + (crossover / second) ** 2)
    discriminant = second ** 2 - 4 * gain * second
    decay = (second - math.sqrt(discriminant)) / 2 if discriminant > 0 else second / 2
    left = 2 * bench.slope / crossover
    linear = 23.45e-9 - bench.figures["slew_ns"] * 1e-9
    return left * math.exp(-decay * linear) / 2 / (1.0 / 1024), 1 / decay


def test_bench_error_near_the_hand_estimate():
    bench = settling.read_bench_result()
    hand, _ = hand_error_lsb(bench)
    assert hand / 3 < bench.figures["error_lsb"] < hand * 3


def test_hand_estimate_sees_a_doubled_time_constant():
    bench = settling.read_bench_result()
    _, tau = hand_error_lsb(bench)
    linear = 23.45e-9 - bench.figures["slew_ns"] * 1e-9
    assert math.exp(linear / (2 * tau)) > 30
