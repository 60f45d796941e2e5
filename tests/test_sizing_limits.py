import inspect

import pytest

from mdac import sizing
from mdac.sizing import SizingError, equations, runs
from test_sizing import flat_runs


# ONE BIT A STAGE ONLY

@pytest.mark.parametrize("stage_bits", [2, 3])
def test_check_stage_refuses_more_than_one_bit(stage_bits):
    with pytest.raises(SizingError, match="only for B = 1"):
        sizing.check_stage({**sizing.STAGE, "stage_bits": stage_bits})


def test_size_refuses_more_than_one_bit():
    with pytest.raises(SizingError, match="Cs = Cf"):
        sizing.size(stage={**sizing.STAGE, "stage_bits": 2}, runs=flat_runs(), headroom_rows=[], measured=False)


def test_check_stage_takes_one_bit():
    sizing.check_stage(sizing.STAGE)
    assert sizing.STAGE["stage_bits"] == 1


@pytest.mark.parametrize("stage_bits", [0, 2, 1.5])
def test_noise_terms_refuse_other_than_one_bit(stage_bits):
    with pytest.raises(SizingError, match="B = 1"):
        sizing.sampled_noise(0.5e-12, 0.2e-12, 125, stage_bits)
    with pytest.raises(SizingError, match="B = 1"):
        sizing.amplifier_noise(3.8, 0.42, 0.7e-12, 125, stage_bits)
    with pytest.raises(SizingError, match="B = 1"):
        sizing.noise_budget(0.45e-12, 0.18e-12, 0.63e-12, 3.8, 0.42, 125, 244e-6, stage_bits=stage_bits)


def test_noise_terms_with_one_bit_are_the_default():
    assert sizing.sampled_noise(0.5e-12, 0.2e-12, 125, 1) == sizing.sampled_noise(0.5e-12, 0.2e-12, 125)
    assert sizing.amplifier_noise(3.8, 0.42, 0.7e-12, 125, 1) == sizing.amplifier_noise(3.8, 0.42, 0.7e-12, 125)


def test_op_amp_term_is_twice_eq_58():
    # EQ 58 with Cc for CLT and Cs = Cf: (2/3) kT / (f Cc) x (1/2)^2 = kT / (6 f Cc) for one half.
    # At 27 C, f = 0.4 and Cc = 1 pF: kT = 1.380649e-23 x 300.15 = 4.14402e-21 J,
    # 4.14402e-21 / (6 x 0.4 x 1e-12) = 1.72668e-9 V^2, doubled 3.45335e-9 V^2.
    assert sizing.amplifier_noise(1.0, 0.4, 1e-12, 27) == pytest.approx(3.45335e-9, rel=1e-5, abs=0)


def test_note_says_twice_eq_58():
    text = sizing.render(sizing.size(runs=flat_runs(), headroom_rows=[], measured=False), "45", "abc1234")
    assert "exactly EQ 58" not in text
    assert "twice EQ 58" in text


# TEMPERATURES IN CELSIUS

@pytest.mark.parametrize("module", [equations, runs])
def test_temperature_parameters_say_celsius(module):
    functions = [item for _, item in inspect.getmembers(module, inspect.isfunction)
                 if item.__module__ == module.__name__]
    names = [(function.__name__, name) for function in functions
             for name in inspect.signature(function).parameters if "temperature" in name]
    assert names
    assert [item for item in names if not item[1].endswith("_c")] == []
