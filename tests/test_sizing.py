import math

import pytest

from mdac import comparator, sizing
from mdac.sizing import BudgetError, SizingError

ALLOCATIONS = [("Charge injection", 80e-6), ("Op amp offset", 50e-6), ("Reference settling", 40e-6)]
RESIDUE_LIMIT = 1.0 / 1024


def residue(allocations=ALLOCATIONS, gain_db=74.0):
    crossover = math.log(1 / 3e-4) / (2 * math.pi * 20e-9)
    return sizing.residue_budget(gain_db, 0.42, 0.5, 20e-9, crossover, 5e-4, 0.375, allocations, RESIDUE_LIMIT)


# THESIS WORKED NUMBERS

@pytest.mark.parametrize("capacitance, printed", [(0.01e-12, 640e-6), (1e-12, 64e-6), (100e-12, 6.4e-6)])
def test_table_2_ktc_noise_at_room_temperature(capacitance, printed):
    assert float(f"{sizing.ktc_noise(capacitance, 27):.2g}") == pytest.approx(printed)


def test_room_temperature_4kt():
    assert 4 * sizing.thermal(27) == pytest.approx(1.66e-20, rel=5e-3, abs=0)


@pytest.mark.parametrize("bits, printed", [(10, 6.9), (12, 8.3)])
def test_eq_39_time_constants(bits, printed):
    assert round(sizing.time_constants(bits), 1) == printed


@pytest.mark.parametrize("stage_bits", [1, 2, 3])
def test_eq_38_without_opamp_capacitance_is_2_to_the_n(stage_bits):
    assert sizing.minimum_gain(10, stage_bits, 0.5e-12, 0) == pytest.approx(2 ** 10)


def test_table_5_bounds():
    ideal = sizing.stage_requirements(10, 1, 20e6, sizing.feedback_factor(1e-12, 0), 1.0)
    loaded = sizing.stage_requirements(10, 1, 20e6, sizing.feedback_factor(1e-12, 0.2e-12), 1.0)
    assert ideal["gain"] == pytest.approx(2 ** 10)
    assert loaded["gain"] > 2 ** 10
    assert loaded["gain"] == pytest.approx(sizing.minimum_gain(10, 1, 1e-12, 0.2e-12))
    assert ideal["time_constant"] == pytest.approx(1 / (2 * 20e6) / sizing.time_constants(10))
    assert ideal["capacitor_match"] == 1 / 1024
    assert ideal["noise"] == pytest.approx(1.0 / 1024)


def test_eq_30_and_31_for_one_bit():
    unit, opamp = 0.5e-12, 0.2e-12
    assert sizing.feedback_factor(unit, opamp) == pytest.approx(unit / (2 * unit + opamp))
    terms = sizing.load_terms(unit, opamp, 0.5e-12, 0.015e-12)
    assert terms["series"] == pytest.approx(unit * (unit + opamp) / (2 * unit + opamp), rel=1e-12, abs=0)
    assert terms["next_stage"] == pytest.approx(1.0e-12, rel=1e-12, abs=0)
    assert terms["comparators"] == pytest.approx(0.03e-12, rel=1e-12, abs=0)


# COMPARATOR LOAD

def flat_runs():
    """First-stage runs with a flat spectrum, so that size() runs without ngspice."""
    frequency = [1e3 * 10 ** (k / 10) for k in range(61)]
    figures = {name: 0.1 for name in sizing.FIGURES}
    figures.update(gm1=1e-3, id1=80e-6)
    return {name: sizing.FirstStageRun(name, setting["corner"], setting["temperature"], setting["supply"],
                                       dict(figures), frequency, [1e-8] * len(frequency))
            for name, setting in sizing.RUNS.items()}


def sized():
    return sizing.size(runs=flat_runs(), headroom_rows=[], measured=False).values


def test_comparator_term_is_the_comparators_own_input_cap():
    value = sized()
    assert value["comparator"] == comparator.INPUT_CAP
    assert value["load_terms"]["comparators"] == pytest.approx(2 * comparator.INPUT_CAP, rel=1e-12, abs=0)


@pytest.mark.parametrize("change", [0.03e-12, -0.03e-12])
def test_load_moves_by_twice_the_change_of_input_cap(monkeypatch, change):
    before = sized()
    monkeypatch.setattr(comparator, "INPUT_CAP", comparator.INPUT_CAP + change)
    after = sized()
    assert after["load_terms"]["comparators"] - before["load_terms"]["comparators"] == pytest.approx(2 * change, rel=1e-9, abs=0)
    assert after["load"] - before["load"] == pytest.approx(2 * change, rel=1e-9, abs=0)
    spread = 1 + sizing.STAGE["cap_spread"]
    assert after["second_stage_needed"] - before["second_stage_needed"] == pytest.approx(
        2 * change * spread * before["slew_rate_slow_hot"], rel=1e-9)


@pytest.mark.parametrize("garbled", [0.0, -0.12e-12, "0.12p", None, float("nan")])
def test_garbled_input_cap_is_refused(monkeypatch, garbled):
    monkeypatch.setattr(comparator, "INPUT_CAP", garbled)
    with pytest.raises(SizingError, match="INPUT_CAP"):
        sized()


def test_missing_input_cap_is_refused(monkeypatch):
    monkeypatch.delattr(comparator, "INPUT_CAP")
    with pytest.raises(SizingError, match="sets no INPUT_CAP"):
        sized()


def test_stage_inputs_may_not_set_their_own_comparator_cap():
    with pytest.raises(SizingError, match="INPUT_CAP"):
        sizing.size(stage={**sizing.STAGE, "comparator": 0.015e-12}, runs=flat_runs(), headroom_rows=[], measured=False)


# PLAN FIGURES

def test_noise_of_the_plan_sizing_case():
    budget = sizing.noise_budget(0.45e-12, 0.18e-12, 0.63e-12, 3.8, 0.42, 125, 244e-6)
    assert [round(value * 1e6) for _, value in budget.terms] == [121, 162]
    assert round(budget.total * 1e6) == 202


def test_residue_of_the_plan_closes_at_77_percent():
    budget = residue()
    assert budget.terms[1][1] == pytest.approx(150e-6)
    assert budget.fraction == pytest.approx(0.77, abs=0.01)


def test_supply_of_the_plan_closes_at_exactly_80_percent():
    branches = [("tail", 160e-6), ("second", 380e-6), ("boost", 80e-6), ("bias", 100e-6), ("dynamic", 80e-6)]
    assert sizing.supply_budget(branches, 1e-3).fraction == pytest.approx(0.8)


def test_halving_cc_costs_phase_margin():
    with_cc = sizing.phase_margin(0.95e-3, 2e-3, 0.4167, 0.7e-12, 1.45e-12, 0.125e-12, 1000)
    halved = sizing.phase_margin(0.95e-3, 2e-3, 0.4167, 0.35e-12, 1.45e-12, 0.125e-12, 1000)
    assert halved < 60 < with_cc


# PAST THE LIMITS

def test_noise_just_past_the_limit_raises():
    budget = sizing.noise_budget(0.45e-12, 0.18e-12, 0.63e-12, 3.8, 0.42, 125, 244e-6)
    factor = 3.8 * (1 + (244e-6 ** 2 - budget.total ** 2) / budget.terms[1][1] ** 2) * 1.001
    with pytest.raises(BudgetError):
        sizing.noise_budget(0.45e-12, 0.18e-12, 0.63e-12, factor, 0.42, 125, 244e-6)


def test_residue_just_past_80_percent_raises():
    spare = 0.8 * RESIDUE_LIMIT - residue().total
    with pytest.raises(BudgetError) as caught:
        residue(ALLOCATIONS + [("Extra", spare + 1e-7)])
    assert not caught.value.budget.closes


def test_supply_one_microamp_past_80_percent_raises():
    with pytest.raises(BudgetError):
        sizing.supply_budget([("tail", 160e-6), ("rest", 641e-6)], 1e-3)


def test_slewing_past_the_allowance_raises():
    assert sizing.slew_budget(0.36, 80e-6, 0.77e-12, 3.5e-9).closes
    with pytest.raises(BudgetError):
        sizing.slew_budget(0.37, 80e-6, 0.77e-12, 3.5e-9)


def headroom(swing_gain_db=75.0, margin_mv=40.0, **changes):
    row = {"process": "ss", "temperature": 125, "shift_mv": -42, "dc_gain_db": 80.0, "swing_gain_db": swing_gain_db,
           "margin_mv": margin_mv, "device": "XMT", "run": "headroom_ss_125C_cm-42mV"}
    row.update(changes)
    return row


def test_headroom_row_short_of_swing_gain_is_not_met():
    lines = sizing.headroom_table([headroom(73.9)])
    assert "| positive | headroom_ss_125C_cm-42mV | not met |" in "\n".join(lines)
    assert sum("not measured" in line for line in lines) == 8


def test_headroom_row_just_past_the_swing_gain_is_not_met():
    lines = sizing.headroom_table([headroom(74.0 - 1e-6)])
    assert "| headroom_ss_125C_cm-42mV | not met |" in "\n".join(lines)


def test_negative_margin_is_shown_but_does_not_fail_the_row():
    lines = "\n".join(sizing.headroom_table([headroom(74.0, -32.0)]))
    assert "| -32 mV | XMT | negative | headroom_ss_125C_cm-42mV | met |" in lines


def test_headroom_table_without_rows_says_so():
    assert "no rows" in sizing.headroom_table([])[0]


def test_headroom_check_needs_all_nine_cases():
    rows = [headroom(80.0, process=process, temperature=temperature, shift_mv=shift,
                     run=sizing.headroom_run_name(process, temperature, shift))
            for process, temperature, shift in sizing.HEADROOM_CASES]
    assert sizing.headroom_check(rows, 74.0).met
    assert not sizing.headroom_check(rows[:-1], 74.0).met
    rows[4]["swing_gain_db"] = 73.9
    check = sizing.headroom_check(rows, 74.0)
    assert not check.met and "headroom_ss_125C_cm+0mV" in check.value


def test_headroom_row_takes_the_least_margin():
    figures = {name: 1.0 for name in sizing.HEADROOM_FIGURES}
    figures["margin_xmcp_mv"] = -5.0
    row = sizing.headroom_row("ff", 125, 42, figures, "run")
    assert (row["device"], row["margin_mv"]) == ("XMCP", -5.0)


# BAD INPUTS

def test_negative_capacitance_is_refused():
    with pytest.raises(SizingError):
        sizing.sampled_noise(-0.5e-12, 0.2e-12, 125)


def test_missing_keys_are_refused():
    devices = {name: dict(device) for name, device in sizing.FIRST_STAGE.items()}
    del devices["pair"]["current"]
    with pytest.raises(SizingError, match="current"):
        sizing.size(devices=devices)
    stage = dict(sizing.STAGE)
    del stage["cc"]
    with pytest.raises(SizingError, match="cc"):
        sizing.size(stage=stage)


def test_garbled_headroom_rows_are_refused():
    with pytest.raises(SizingError, match="nine cases"):
        sizing.headroom_table([headroom(temperature=27)])
    with pytest.raises(SizingError, match="repeats"):
        sizing.headroom_table([headroom(), headroom()])
    with pytest.raises(SizingError, match="device"):
        sizing.headroom_table([headroom(device="XM2N")])
    row = headroom()
    del row["run"]
    with pytest.raises(SizingError, match="run"):
        sizing.headroom_table([row])


def test_missing_netlist_asks_for_make_netlists(tmp_path):
    with pytest.raises(SizingError, match="make netlists"):
        sizing.render_headroom_deck("ss", 125, 0, tmp_path / "mdac_ota.spice")


def test_headroom_output_is_parsed_strictly():
    printed = "".join(f"{name} = 1.5\n" for name in sizing.HEADROOM_FIGURES)
    assert sizing.parse_figures(printed, sizing.HEADROOM_FIGURES)["dc_gain_db"] == 1.5
    with pytest.raises(SizingError, match="margin_xm2lp_mv"):
        sizing.parse_figures(printed.replace("margin_xm2lp_mv = 1.5\n", ""), sizing.HEADROOM_FIGURES)
    with pytest.raises(SizingError, match="not a number"):
        sizing.parse_figures(printed.replace("swing_gain_db = 1.5", "swing_gain_db = 7e1dB"),
                             sizing.HEADROOM_FIGURES)


def test_unknown_kit_corner_is_refused():
    with pytest.raises(SizingError, match="nokit"):
        sizing.render_deck(sizing.FIRST_STAGE, "nokit", 27, 1.2)


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing.shutil, "which", lambda name: None)
    with pytest.raises(SizingError, match="ngspice"):
        sizing.run_first_stage("tt_27", sizing.FIRST_STAGE, "mos_tt", 27, 1.2, tmp_path / "run")


def test_unparsable_noise_output_is_an_error(tmp_path):
    spectrum = tmp_path / "inoise.txt"
    with pytest.raises(SizingError, match="missing"):
        sizing.parse_spectrum(spectrum)
    spectrum.write_text("".join(f"{1e3 * 10 ** (k / 10):e} {1e-8:e}\n" for k in range(30)) + "1e9 nan-ish\n")
    with pytest.raises(SizingError, match="line 31"):
        sizing.parse_spectrum(spectrum)
    with pytest.raises(SizingError, match="gm1"):
        sizing.parse_figures("id1 = 8e-05\n", ("gm1", "id1"))


# FIRST STAGE RUN

def test_first_stage_noise_run(tmp_path):
    run = sizing.run_first_stage("tt_27", sizing.FIRST_STAGE, "mos_tt", 27, 1.2, tmp_path / "tt_27")
    assert run.figures["id1"] == pytest.approx(80e-6, rel=1e-3)
    factor = sizing.noise_factor(run, 0.4167, 0.7e-12)
    assert 2 < factor.white < 6
    assert factor.flicker >= 0


def test_comparator_budget_is_the_sign_off_row():
    import tomllib
    from pathlib import Path
    from mdac import comparator
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "mdac.design.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == "comparator_input_cap"]
    assert row["unit"] == "pF"
    assert row["max"] * 1e-12 == pytest.approx(comparator.INPUT_CAP, rel=1e-12, abs=0)


def test_crossings_share_the_stage_configuration():
    import tomllib
    from pathlib import Path
    folder = Path(__file__).parent.parent / "signoff"
    stage = tomllib.loads((folder / "mdac.toml").read_text())
    crossings = tomllib.loads((folder / "mdac-crossings.toml").read_text())
    assert stage["include"] == crossings["include"] == "signoff/mdac.design.toml"
    assert stage["name"] == crossings["name"]
    assert "cell" not in crossings and "bench" not in crossings and "corner" not in stage


def test_op_amp_crossings_are_the_stage_crossings():
    # signoff/mdac-ota-crossings.toml runs the loop bench alone in CI, so its corners, cell, bench and limit
    # must be the stage's own.
    import tomllib
    from pathlib import Path
    folder = Path(__file__).parent.parent / "signoff"

    def read(name):
        return tomllib.loads((folder / name).read_text())

    ota = read("mdac-ota-crossings.toml")
    limits, design, crossings = read("mdac.limits.toml"), read("mdac.design.toml"), read("mdac-crossings.toml")
    corners = {corner["name"]: corner for corner in limits["corner"] + crossings["corner"]}
    for corner in ota["corner"]:
        assert corner == corners[corner["name"]]
    assert {corner["name"] for corner in ota["corner"]} == {"tt", "slow_devices_fast_passives", "fast_hot_low"}
    assert ota["kind"] == limits["kind"] and ota["kit"] == limits["kit"]
    assert ota["cell"] == [cell for cell in design["cell"] if cell["name"] == "mdac_ota"]
    assert ota["bench"] == [bench for bench in design["bench"] if bench["name"] == "loop"]
    (row,) = ota["spec"]
    (limit,) = [spec for spec in limits["spec"] if spec["name"] == "phase_margin"]
    assert (row["figure"], row["min"], row["unit"], row["cell"]) == (limit["figure"], limit["min"], limit["unit"],
                                                                     limit["cell"])
    assert row["corners"] == ["slow_devices_fast_passives", "fast_hot_low"]
