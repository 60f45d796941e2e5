import math
import tomllib
from pathlib import Path

import pytest

from mdac.sizing import runs as sizing_runs, switches
from mdac.sizing.devices import ROOT
from mdac.sizing.equations import SizingError
from mdac.sizing.switches import CORNERS, FINGER_WIDTH, REFERENCE_FINGERS, TIME_CONSTANT_LIMIT, SwitchRun

CAPACITANCE = 1.0e-12  # Cs + Cf
OUTPUT = (Path(__file__).parent / "cases" / "top_plate_switch_tt.txt").read_text()  # figures of a tt run


def switch_run(corner, ron, fingers=REFERENCE_FINGERS, junction=3e-15, overlap=5e-15):
    figures = {"vcmi_v": 0.5, "ron_ohm": ron, "junction_f": junction, "overlap_f": overlap}
    return SwitchRun(corner, fingers, figures, f"run_{corner}")


def runs(ron=800.0, fingers=REFERENCE_FINGERS, **changes):
    """Five runs with the same fingers, each corner at ron unless changed."""
    return {corner: switch_run(corner, changes.get(corner, ron), fingers) for corner in CORNERS}


# TIME CONSTANT LIMIT

@pytest.mark.parametrize("scale, met", [(1 - 1e-6, True), (1 + 1e-6, False)])
def test_time_constant_either_side_of_the_limit(scale, met):
    edge = TIME_CONSTANT_LIMIT / CAPACITANCE * scale
    check = switches.time_constant_check(runs(300.0, fast_cold=edge), CAPACITANCE)
    assert check.met is met
    assert "fast_cold" in check.value


@pytest.mark.parametrize("exact", [16.01e-6, 16.5e-6, 18e-6])
def test_fingers_are_the_fewest_within_the_limit(exact):
    ron_width = exact * TIME_CONSTANT_LIMIT / CAPACITANCE
    fingers = switches.switch_fingers(ron_width, CAPACITANCE)
    assert fingers == 9
    assert ron_width / (fingers * FINGER_WIDTH) * CAPACITANCE <= TIME_CONSTANT_LIMIT * (1 + 1e-12)
    assert ron_width / ((fingers - 1) * FINGER_WIDTH) * CAPACITANCE > TIME_CONSTANT_LIMIT


# WORST CORNER

@pytest.mark.parametrize("high, low", [("fast_hot_low", "slow_cold"), ("slow_cold", "fast_hot_low")])
def test_width_follows_the_worst_reference_corner(high, low):
    reference = runs(700.0, **{high: 830.0, low: 820.0})
    fingers = switches.switch_fingers(830.0 * REFERENCE_FINGERS * FINGER_WIDTH, CAPACITANCE)
    sized = runs(700.0 * REFERENCE_FINGERS / fingers, fingers)
    switch = switches.size_switch(reference, sized, CAPACITANCE, 0.2e-12)
    assert switch.worst.corner == high
    assert switch.fingers == fingers == 9


@pytest.mark.parametrize("high, low", [("slow_hot", "tt"), ("tt", "slow_hot")])
def test_cp_takes_the_largest_switch_capacitance(high, low):
    fingers = switches.switch_fingers(800.0 * REFERENCE_FINGERS * FINGER_WIDTH, CAPACITANCE)
    sized = runs(400.0, fingers)
    sized[high] = switch_run(high, 400.0, fingers, junction=4.4e-15, overlap=6.4e-15)
    sized[low] = switch_run(low, 400.0, fingers, junction=4.3e-15, overlap=6.4e-15)
    switch = switches.size_switch(runs(800.0), sized, CAPACITANCE, 0.2e-12)
    assert switch.loaded.corner == high
    assert switch.cp == pytest.approx(0.2e-12 + 10.8e-15, rel=1e-9, abs=0)
    assert switch.cp_without == pytest.approx(0.2e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("high, low", [("fast_cold", "tt"), ("tt", "fast_cold")])
def test_check_names_the_largest_sized_resistance(high, low):
    check = switches.time_constant_check(runs(300.0, **{high: 480.0, low: 470.0}), CAPACITANCE)
    assert high in check.value
    assert "0.480 ns" in check.value


def test_a_missing_corner_is_refused():
    reference = runs()
    del reference["slow_cold"]
    with pytest.raises(SizingError, match="slow_cold"):
        switches.time_constant_check(reference, CAPACITANCE)
    with pytest.raises(SizingError, match="no switch runs"):
        switches.time_constant_check({}, CAPACITANCE)


def test_sized_runs_with_other_fingers_are_refused():
    with pytest.raises(SizingError, match="do not have the chosen 8 fingers"):
        switches.size_switch(runs(800.0), runs(400.0, 9), CAPACITANCE, 0.2e-12)


# DECK OUTPUT

def test_deck_output_is_read():
    figures = switches.switch_figures(OUTPUT)
    assert figures["ron_ohm"] == 715.908
    assert figures["junction_f"] + figures["overlap_f"] == pytest.approx(9.01086e-15, rel=1e-5, abs=0)


@pytest.mark.parametrize("name", switches.SWITCH_FIGURES)
def test_a_missing_figure_is_refused(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(name + " "))
    with pytest.raises(SizingError, match=name):
        switches.switch_figures(text)


@pytest.mark.parametrize("old, new, reason", [
    ("ron_ohm = 715.908", "ron_ohm = nan", "not finite"),
    ("ron_ohm = 715.908", "ron_ohm = 7.2k", "not a number"),
    ("ron_ohm = 715.908", "ron_ohm = 715.908\nron_ohm = 715.908", "printed twice"),
    ("ron_step_ohm = 715.916", "ron_step_ohm = 731", "differ by more than 2%"),
    ("ac_cap_f = 9.01086E-15", "ac_cap_f = 9.2e-15", "differ by more than 2%"),
    ("vcmi_off_v = 0.577575", "vcmi_off_v = 0.578", "VCMI moved"),
])
def test_garbled_or_disagreeing_output_is_refused(old, new, reason):
    assert old in OUTPUT
    with pytest.raises(SizingError, match=reason):
        switches.switch_figures(OUTPUT.replace(old, new))


@pytest.mark.parametrize("gap, accepted", [(0.0199, True), (0.0201, False)])
def test_step_resistance_either_side_of_the_agreement(gap, accepted):
    text = OUTPUT.replace("ron_step_ohm = 715.916", f"ron_step_ohm = {715.908 / (1 - gap):.6f}")
    if accepted:
        assert switches.switch_figures(text)["ron_ohm"] == 715.908
    else:
        with pytest.raises(SizingError, match="differ"):
            switches.switch_figures(text)


@pytest.mark.parametrize("fingers", [0, 2.0, True, None])
def test_a_garbled_finger_count_is_refused(fingers):
    with pytest.raises(SizingError, match="whole number of fingers"):
        switches.render_switch_deck("tt", fingers)


def test_unknown_corner_and_missing_netlist_are_refused(tmp_path):
    with pytest.raises(SizingError, match="nokit"):
        switches.render_switch_deck("nokit", REFERENCE_FINGERS)
    with pytest.raises(SizingError, match="make netlists"):
        switches.render_switch_deck("tt", REFERENCE_FINGERS, tmp_path / "mdac_ota.spice")


def test_corners_are_signoffs():
    corners = {}
    for name in ("mdac.limits.toml", "mdac-crossings.toml"):
        table = tomllib.loads((ROOT / "signoff" / name).read_text())
        corners.update({corner["name"]: corner for corner in table["corner"]})
    for name, models in CORNERS.items():
        corner = corners[name]
        assert models == (f"mos_{corner['process']}", f"res_{corner['res']}", f"cap_{corner['cap']}", corner["temp"],
                          corner["vdd"])


# NGSPICE

def test_switch_deck_at_tt(tmp_path):
    # VCMI is 0.58 V at tt in the opamp bench. Twice the fingers must give exactly half the on-resistance and
    # twice the capacitance, which catches an m= that ngspice dropped or a per-finger reading.
    few = switches.run_switch("tt", REFERENCE_FINGERS, tmp_path / "few")
    many = switches.run_switch("tt", 2 * REFERENCE_FINGERS, tmp_path / "many")
    assert few.vcmi == pytest.approx(0.58, abs=0.01)
    assert many.ron == pytest.approx(few.ron / 2, rel=1e-3)
    assert many.capacitance == pytest.approx(2 * few.capacitance, rel=1e-3, abs=0)
    assert math.isclose(few.figures["ron_step_ohm"], few.ron, rel_tol=1e-3)
    assert Path(tmp_path / "few" / "run.log").is_file()


def test_vcmi_agrees_with_the_headroom_deck(tmp_path):
    # Both decks read VCMI from the same netlist, so a mismatch means a wrong corner, supply or temperature.
    switch = switches.run_switch("slow_hot", 1, tmp_path / "switch")
    row = sizing_runs.run_headroom("ss", 125, 0, tmp_path / "headroom")
    figures = sizing_runs.parse_figures((tmp_path / "headroom" / "run.log").read_text(), ["input_cm_v"])
    assert row["temperature"] == 125
    assert switch.vcmi == pytest.approx(figures["input_cm_v"], abs=1e-4)


def test_note_lines():
    sized = runs(400.0, 10)
    switch = switches.size_switch(runs(700.0, fast_hot_low=1000.0), sized, CAPACITANCE, 0.2e-12)
    text = "\n".join(switches.note_lines(switch))
    assert "fast_hot_low (10.00 kohm um" in text
    assert "asks for 10 fingers, 20 um in all" in text
    assert "0.2000 pF without it and 0.2080 pF with it" in text
