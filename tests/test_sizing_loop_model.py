import math
from dataclasses import replace
from pathlib import Path

import pytest

from benchdeck import NGSPICE_DIR, run_bench
from mdac.sizing import SizingError
from mdac.sizing import loop_model
from mdac.sizing.loop_model import LoopInputs, loop_margin

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "mdac" / "benches" / "loop.sp"
NETLIST = ROOT / "build" / "spice" / "mdac_ota.spice"
STATES = [1, 0, -1]  # order of the bench's DAC states

# The assembled header reads only the transistor models, and the op amp also holds rppd and cap_cmim.
PASSIVES = (f".lib {NGSPICE_DIR}/models/cornerRES.lib res_typ\n"
            f".lib {NGSPICE_DIR}/models/cornerCAP.lib cap_typ\n")

# A Miller loop with no inner nodes and no Rz: an integrator, a second pole and a right-half-plane zero
HAND = dict(gm1=1.2e-3, gm2=2e-3, g2=1e-4, c1=0.2e-12, cc=0.7e-12, load=2e-12, feedback=0.35)


def hand_inputs(**change):
    values = dict(gm1=HAND["gm1"], gds1=0.0, c_y=0.0, gm_pmos_cascode=1e-3, gds_pmos_cascode=0.0,
                  gm_nmos_cascode=1e-3, gmb_nmos_cascode=0.0, gds_nmos_cascode=0.0, c_x=0.0, g_x=1e-4,
                  gm_booster=0.0, g_booster=1e-6, c_booster=0.0, c1=HAND["c1"], c_miller=0.0, gm2=HAND["gm2"],
                  g2=HAND["g2"], c_out=0.0, cc=HAND["cc"], rz=0.0)
    values.update(change)
    return LoopInputs(**values)


def hand_margin(cc):
    """f gm1 (gm2 - s Cc) / (s (D0 + s E)), solved for |T| = 1 as a quadratic in w^2."""
    gm1, gm2, g2, c1, load, f = (HAND[name] for name in ("gm1", "gm2", "g2", "c1", "load", "feedback"))
    d0 = gm2 * cc + g2 * (c1 + cc)
    e = c1 * load + c1 * cc + cc * load
    a, b, c = e ** 2, d0 ** 2 - (f * gm1 * cc) ** 2, -(f * gm1 * gm2) ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 90 - math.degrees(math.atan(w * e / d0) + math.atan(w * cc / gm2)), w / (2 * math.pi)


def fake_figures(**change):
    figures = {name: 1e-3 for name in loop_model.OPERATING_POINT_FIGURES}
    figures.update(output_cm_v=0.6, output_diff_v=0.0, rz_ohm=3200.0)
    figures.update(change)
    return "\n".join(f"{name} = {value}" for name, value in figures.items() if value is not None)


# HAND-WORKED CASE

def test_two_poles_and_a_zero_match_the_formula():
    margin = loop_margin(hand_inputs(), HAND["load"], HAND["feedback"])
    degrees, crossover = hand_margin(HAND["cc"])
    assert margin.degrees == pytest.approx(degrees, abs=0.05)
    assert margin.crossover == pytest.approx(crossover, rel=1e-3)
    assert margin.crossings == 1


def test_cc_halved_margin_falls():
    full = loop_margin(hand_inputs(), HAND["load"], HAND["feedback"])
    halved = loop_margin(hand_inputs(cc=HAND["cc"] / 2), HAND["load"], HAND["feedback"])
    assert halved.degrees == pytest.approx(hand_margin(HAND["cc"] / 2)[0], abs=0.05)
    assert halved.degrees < full.degrees - 10


def test_pole_at_the_pairs_drain_costs_margin():
    plain = loop_margin(hand_inputs(), HAND["load"], HAND["feedback"])
    loaded = loop_margin(hand_inputs(c_y=0.25e-12), HAND["load"], HAND["feedback"])
    pole = hand_inputs().gm_pmos_cascode / 0.25e-12
    assert plain.degrees - loaded.degrees == pytest.approx(
        math.degrees(math.atan(2 * math.pi * loaded.crossover / pole)), abs=0.5)


# REFUSALS

def test_negative_capacitance_is_refused():
    with pytest.raises(SizingError, match="c_y"):
        hand_inputs(c_y=-1e-15)


@pytest.mark.parametrize("load, feedback", [(-1e-12, 0.35), (2e-12, 0.0), (2e-12, 1.5)])
def test_bad_load_or_feedback_is_refused(load, feedback):
    with pytest.raises(SizingError):
        loop_margin(hand_inputs(), load, feedback)


def test_positive_feedback_is_refused(monkeypatch):
    gain = loop_model.open_loop_gain
    monkeypatch.setattr(loop_model, "open_loop_gain", lambda *args: -gain(*args))
    with pytest.raises(SizingError, match="negative-feedback"):
        loop_margin(hand_inputs(), HAND["load"], HAND["feedback"])


def test_complete_run_output_is_read():
    point = loop_model.operating_point_from_output(fake_figures(), "tt", "case")
    assert point.device("xm1p", "gm") == 1e-3


def test_missing_figure_is_refused():
    with pytest.raises(SizingError, match="m2p_gm"):
        loop_model.operating_point_from_output(fake_figures(m2p_gm=None), "tt", "case")


def test_garbled_figure_is_refused():
    with pytest.raises(SizingError, match="rz_ohm"):
        loop_model.operating_point_from_output(fake_figures(rz_ohm="3.2k"), "tt", "case")


def test_unsettled_output_is_refused():
    with pytest.raises(SizingError, match="differential output"):
        loop_model.operating_point_from_output(fake_figures(output_diff_v=0.05), "tt", "case")


def test_unknown_corner_is_refused():
    with pytest.raises(SizingError, match="nokit"):
        loop_model.render_operating_point_deck("nokit", NETLIST)


# WORST OF THE CORNERS

def corner_model(run, full, halved):
    point = loop_model.OperatingPoint(run, "tt", 27.0, 1.2, {})
    return loop_model.LoopModel(point, None, None, loop_model.Margin(full, 1e8, 1), loop_model.Margin(halved, 1e8, 1))


@pytest.mark.parametrize("order", [1, -1])
def test_checks_take_the_least_margin_and_the_greatest_fault(order):
    models = dict([("a", corner_model("a", 70.0, 62.0)), ("b", corner_model("b", 59.0, 45.0))][::order])
    with_cc, halved = loop_model.loop_checks(models, 60.0)
    assert not with_cc.met and "59.0" in with_cc.value and "run b" in with_cc.value
    assert not halved.met and "62.0" in halved.value and "run a" in halved.value


# AGAINST THE LOOP BENCH
# The model on an operating point of the op amp netlist against the bench's zero state, both at tt.
# Five degrees is the model's limit, and 10 % on the crossover and 5 % on the load catch a factor of 2.
# The feedback factor is held to 15 % only, because the sizing's Cp allowance on top of the pair's
# gate counts more than the bench's summing node holds (0.327 against 0.360 on our netlist).
def test_model_agrees_with_the_loop_bench_at_tt(tmp_path):
    model = loop_model.run_loop_model("tt", tmp_path, NETLIST)
    (tmp_path / "bench").mkdir()
    bench = run_bench(BENCH, PASSIVES + NETLIST.read_text(), tmp_path / "bench",
                      ["pm_state_deg", "ugf_state_mhz", "load_state_pf", "feedback_state"])
    zero = STATES.index(0)
    assert model.margin.degrees == pytest.approx(bench["pm_state_deg"][zero], abs=5)
    assert model.margin.crossover / 1e6 == pytest.approx(bench["ugf_state_mhz"][zero], rel=0.1)
    assert model.load.total * 1e12 == pytest.approx(bench["load_state_pf"][zero], rel=0.05)
    assert model.load.feedback == pytest.approx(bench["feedback_state"][zero], rel=0.15)
    assert model.halved.degrees < 60


# RZ SENSE AGAINST A SECOND SIMULATION
# The operating point reads Rz with the NMOS across it as the drop from a 1 uA drive. The same pair of
# devices alone, at the output common mode the run reports, must give the same resistance within 2 %; a
# reading of the rppd alone would be 7 % high at tt (2.78 against 2.59 kohm), and a doubled one 100 %.
def test_rz_sense_matches_the_pair_alone(tmp_path):
    from mdac.sizing import OTA
    from mdac.sizing.runs import run_ngspice
    point = loop_model.run_operating_point("tt", tmp_path / "point", NETLIST)
    w, l = OTA["RZP"]
    mw, ml, _ = OTA["MZP"]
    level = point.figures["output_cm_v"]
    deck = f"""Rz and the NMOS across it alone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
Vout out 0 {level}
Izp 0 z dc 1u
XRZ out z 0 rppd w={w} l={l} b=0 m=1
XMZ z vdd out 0 sg13_lv_nmos w={mw} l={ml} ng=1 m=1
Vdd vdd 0 1.2
.control
op
let pair_ohm = (v(z) - v(out)) / 1u
echo "pair_ohm = $&pair_ohm"
.endc
.end
"""
    output = run_ngspice("pair.sp", deck, tmp_path / "pair")
    [pair] = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("pair_ohm =")]
    assert point.figures["rz_ohm"] == pytest.approx(pair, rel=0.02)
