import math
from pathlib import Path

import pytest

from mdac.sizing import SizingError, amplifier_noise, thermal
from mdac.sizing.noise_bandwidth import (FIRST_STAGE_DEVICES, NOISE_FIGURES, measured_amplifier_noise,
                                        noise_bandwidth, opamp_noise, parse_loop_gain, run_drive, run_loop,
                                        run_opamp_noise, saturation, single_pole_bandwidth, state_figures)

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "mdac_ota.spice"
SWEEP = [100 * 10 ** (index / 100) for index in range(801)]  # the bench's ac dec 100 100 10g


def one_pole(crossover):
    return [crossover / (1j * point) for point in SWEEP]


def two_pole(crossover, second):
    return [crossover / (1j * point * (1 + 1j * point / second)) for point in SWEEP]


def write_gain(path, frequency, gain):
    path.write_text("".join(f" {point:.8e}  {value.real:.8e}  {value.imag:.8e} \n"
                            for point, value in zip(frequency, gain)))
    return path


# NOISE BANDWIDTH AGAINST HAND RESULTS
# A loop of one pole has a noise bandwidth of pi/2 times its crossover, and a loop with a second pole
# keeps exactly that (the integral of 1 / |1 + s a1 + s^2 a2|^2 is pi / (2 a1)). The second pole at half
# the crossover peaks the closed loop by 3.6 dB, where 1 - T in place of 1 + T would give another figure.

def test_one_pole_loop_gives_pi_over_2_times_the_crossover():
    assert noise_bandwidth(SWEEP, one_pole(100e6)) == pytest.approx(math.pi / 2 * 100e6, rel=0.01)


def test_peaking_loop_keeps_pi_over_2_times_the_unity_frequency():
    assert noise_bandwidth(SWEEP, two_pole(100e6, 50e6)) == pytest.approx(math.pi / 2 * 100e6, rel=0.01)
    assert noise_bandwidth(SWEEP, [-gain for gain in two_pole(100e6, 50e6)]) != \
        pytest.approx(math.pi / 2 * 100e6, rel=0.1)


def test_single_pole_bandwidth_is_the_integral_of_its_loop():
    gm1, feedback, cc = 1.1e-3, 0.37, 0.7e-12
    loop = one_pole(feedback * gm1 / (2 * math.pi * cc))
    assert noise_bandwidth(SWEEP, loop) == pytest.approx(single_pole_bandwidth(gm1, feedback, cc), rel=0.01)


def test_a_loop_reaching_past_the_sweep_fails():
    with pytest.raises(SizingError, match="above"):
        noise_bandwidth(SWEEP, one_pole(3e9))


def test_a_loop_without_gain_at_low_frequency_fails():
    with pytest.raises(SizingError, match="not unity"):
        noise_bandwidth(SWEEP, [gain / (1 + gain) for gain in one_pole(100e6)])


# OP AMP TERM
# With the single-pole bandwidth the measured term is the sizing's n kT / (3 f Cc).

@pytest.mark.parametrize("factor, gm1, feedback, cc, temperature",
                         [(3.3, 1.0e-3, 0.4167, 0.63e-12, 125.0), (4.2, 1.27e-3, 0.36, 0.77e-12, -40.0)])
def test_single_pole_bandwidth_gives_the_sizing_term(factor, gm1, feedback, cc, temperature):
    bandwidth = single_pole_bandwidth(gm1, feedback, cc)
    assert measured_amplifier_noise(factor, gm1, feedback, bandwidth, temperature) == \
        pytest.approx(amplifier_noise(factor, feedback, cc, temperature), rel=1e-12, abs=0)


def test_twice_the_bandwidth_gives_twice_the_variance():
    low = measured_amplifier_noise(3.0, 1e-3, 0.4, 100e6, 125.0)
    assert measured_amplifier_noise(3.0, 1e-3, 0.4, 200e6, 125.0) == pytest.approx(2 * low)


@pytest.mark.parametrize("bad", [0, -1e6, float("nan"), None])
def test_a_bad_bandwidth_fails(bad):
    with pytest.raises(SizingError):
        measured_amplifier_noise(3.0, 1e-3, 0.4, bad, 125.0)


# LOOP GAIN FILE AND BENCH PRINTS

def test_loop_gain_file_reads_back(tmp_path):
    frequency, gain = parse_loop_gain(write_gain(tmp_path / "gain.txt", SWEEP, one_pole(1e8)))
    assert frequency[0] == pytest.approx(100) and gain[0] == pytest.approx(1e8 / (1j * 100), rel=1e-6)


@pytest.mark.parametrize("fault", ["missing", "two columns", "falling", "short", "text"])
def test_a_garbled_loop_gain_file_fails(tmp_path, fault):
    path = write_gain(tmp_path / "gain.txt", SWEEP, one_pole(1e8))
    lines = path.read_text().splitlines()
    if fault == "missing":
        path.unlink()
    elif fault == "two columns":
        lines[5] = " ".join(lines[5].split()[:2])
    elif fault == "falling":
        lines[5], lines[6] = lines[6], lines[5]
    elif fault == "short":
        lines = lines[:50]
    else:
        lines[5] = lines[5].replace("e", "x", 1)
    if fault != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizingError):
        parse_loop_gain(path)


def bench_output(feedback=(0.31, 0.37, 0.33)):
    return "".join(f"pm_state_deg = {70 + state}\nugf_state_mhz = {100 + state}\nfeedback_state = {value}\n"
                   f"load_state_pf = 2.1\n" for state, value in zip((1, 0, -1), feedback))


@pytest.mark.parametrize("feedback, zero", [((0.31, 0.37, 0.33), 0.37), ((0.37, 0.31, 0.33), 0.31)])
def test_the_zero_state_figures_are_taken(feedback, zero):
    figures = state_figures(bench_output(feedback))
    assert figures["feedback_state"] == zero and figures["pm_state_deg"] == 70


def test_a_state_missing_from_the_bench_prints_fails():
    text = bench_output().replace("feedback_state = 0.33\n", "")
    with pytest.raises(SizingError, match="feedback_state"):
        state_figures(text)


def test_a_garbled_bench_print_fails():
    with pytest.raises(SizingError, match="ugf_state_mhz"):
        state_figures(bench_output().replace("ugf_state_mhz = 100", "ugf_state_mhz = l00"))


# SATURATION AND n

def noise_figures(gm1=1e-3, margin_mv=50.0, tight=None):
    figures = {name: 0.6 for name in NOISE_FIGURES}
    figures.update({"gm1": gm1, "gm1_n": gm1, "id1": 90e-6})
    figures.update({f"margin_{name.lower()}_mv": margin_mv for name in FIRST_STAGE_DEVICES})
    if tight:
        figures[f"margin_{tight.lower()}_mv"] = -1.0
    return figures


def flat_spectrum(density):
    frequency = [1e3 * 10 ** (index / 20) for index in range(141)]
    return frequency, [density] * len(frequency)


def test_n_is_the_white_noise_over_two_pair_devices():
    gm1, n = 1e-3, 3.5
    density = math.sqrt(n * 2 * 4 * thermal(125.0) * (2 / 3) / gm1)
    result = opamp_noise("slow_hot", noise_figures(gm1), *flat_spectrum(density), "opamp_noise_slow_hot",
                         0.37, 0.77e-12)
    assert result.factor.white == pytest.approx(n)
    assert result.factor.flicker == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("device", ["XMT", "XMLNB", "XMBIN"])
def test_a_device_out_of_saturation_is_named(device):
    _, outside = saturation(noise_figures(tight=device))
    assert len(outside) == 1 and outside[0].startswith(device + " ")


def test_all_devices_in_saturation_pass():
    margins, outside = saturation(noise_figures(margin_mv=1.0))
    assert set(margins) == set(FIRST_STAGE_DEVICES) and min(margins.values()) == pytest.approx(1e-3)
    assert outside == []


def test_an_unknown_case_fails(tmp_path):
    with pytest.raises(SizingError, match="nokit"):
        run_opamp_noise("nokit", tmp_path / "run", NETLIST, 0.37, 0.77e-12)


# OP AMP NOISE RUN
# At the op amp's own sizes the PSP vdss puts the tail below saturation at both noise cases (XMT
# -31 mV in the sizing case, -32 mV at slow_hot, with the NMOS loads at -36 mV in the sizing case).

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="XMT and, in the sizing case, the NMOS loads are out of saturation")
@pytest.mark.parametrize("case", ["sizing", "slow_hot"])
def test_op_amp_noise_run_has_its_first_stage_in_saturation(tmp_path, case):
    result = run_opamp_noise(case, tmp_path / f"opamp_noise_{case}", NETLIST, 0.37, 0.7e-12)
    assert result.outside == []


# SECOND SIMULATION
# The bench's noise bandwidth at slow_hot against the closed loop driven by currents into the pair's
# drains. 10 % tells both from pi/2 times the bench's crossover, which the noise bandwidth passed by
# 18 % on this netlist, and from a factor of 2.

def test_noise_bandwidth_agrees_with_the_driven_closed_loop(tmp_path):
    loop = run_loop("slow_hot", tmp_path / "loop_noise_slow_hot", NETLIST)
    drive = run_drive("slow_hot", tmp_path / "drive_slow_hot", NETLIST)
    assert drive["loop_bandwidth"] == pytest.approx(loop.bandwidth, rel=1e-3)
    assert drive["bandwidth"] == pytest.approx(loop.bandwidth, rel=0.10)
    assert loop.bandwidth > 1.1 * math.pi / 2 * loop.figures["ugf_state_mhz"] * 1e6
