import math

import pytest

from mdac.sizing import STAGE, skew
from mdac.sizing.equations import SizingError


def test_skew_limit_by_hand():
    # EQ 45 solved for the skew: dt = (V_correction - sum V_offset) / (A 2 pi f).
    # 250 mV range, 50 mV of offsets, A = 1 V, f = 10 MHz:
    # 0.250 - 0.050 = 0.200 V, 1 x 2 x 3.14159 x 10e6 = 62.832e6 V/s, 0.200 / 62.832e6 = 3.183e-9 s.
    assert skew.skew_limit(0.250, 0.050, 1.0, 10e6) == pytest.approx(3.183e-9, rel=1e-3, abs=0)


def test_skew_limit_for_dr_29():
    # 0.125 - 0.030 = 0.095 V, 0.5 x 2 pi x 10e6 = 31.416e6 V/s, 0.095 / 31.416e6 = 3.024e-9 s.
    assert skew.skew_limit(0.125, 0.030, 0.5, 10e6) == pytest.approx(3.024e-9, rel=1e-3, abs=0)


def test_bandwidth_and_skew_are_the_same_equation():
    limit = skew.skew_limit(0.125, 0.030, 0.5, 10e6)
    assert skew.input_bandwidth(0.125, 0.030, 0.5, limit) == pytest.approx(10e6, rel=1e-12)
    assert skew.input_bandwidth(0.125, 0.030, 0.5, 2 * limit) == pytest.approx(5e6, rel=1e-12)


def test_stage_limit_takes_vref_over_4_and_the_op_amp_offset():
    expected = skew.skew_limit(STAGE["vref"] / 4, 0.030 + STAGE["opamp_offset"], STAGE["full_scale"] / 2, 10e6)
    assert skew.stage_skew_limit() == pytest.approx(expected, rel=1e-12, abs=0)
    assert skew.stage_skew_limit() < skew.skew_limit(0.125, 0.030, 0.5, 10e6)


@pytest.mark.parametrize("offsets, refused", [(0.125 * (1 - 1e-9), False), (0.125, True), (0.125 * (1 + 1e-9), True)])
def test_comparator_error_above_the_range_is_refused(offsets, refused):
    if refused:
        with pytest.raises(SizingError, match="correction range"):
            skew.skew_limit(0.125, offsets, 0.5, 10e6)
    else:
        assert skew.skew_limit(0.125, offsets, 0.5, 10e6) > 0


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, "0.5", True])
def test_non_positive_or_garbled_inputs_are_refused(position, bad):
    inputs = [0.125, 0.030, 0.5, 10e6]
    inputs[position] = bad
    with pytest.raises(SizingError):
        skew.skew_limit(*inputs)


def test_note_lines():
    text = "\n".join(skew.note_lines())
    assert "| 30 mV | 3.02 ns |" in text
    assert "10 MHz" in text
    assert "10.6 MHz by EQ 45" in text
