import math
from dataclasses import dataclass
from pathlib import Path

from .devices import HEADROOM_MODELS, HEADROOM_SUPPLY, NETLIST, WORK
from .equations import Check, SizingError, positive
from .runs import parse_figures, render_opamp_deck, run_ngspice

# CORNERS
# MOS, resistor and capacitor sections, temperature in C and supply in V. tt, slow_hot and fast_cold are
# the corners of signoff/mdac.limits.toml, and slow_cold and fast_hot_low crossings of signoff/mdac-crossings.toml.
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
    "slow_hot": (*HEADROOM_MODELS[("ss", 125)], 125.0, HEADROOM_SUPPLY),
    "fast_cold": ("mos_ff", "res_bcs", "cap_bcs", -40.0, 1.32),
    "slow_cold": (*HEADROOM_MODELS[("ss", -40)], -40.0, HEADROOM_SUPPLY),
    "fast_hot_low": (*HEADROOM_MODELS[("ff", 125)], 125.0, HEADROOM_SUPPLY),
}

SWITCH_DECK = Path(__file__).resolve().parent / "top_plate_switch.sp"
SWITCH_FIGURES = ("vcmi_v", "ron_ohm", "ron_step_ohm", "vgs_on_v", "vth_on_v", "junction_f", "overlap_f",
                  "vcmi_off_v", "ac_cap_f")
# The kit's model gives a lower on-resistance times width for wider fingers, so the switch is sized
# with the 2 um fingers that the loop bench draws, and its width moves by whole fingers.
FINGER_WIDTH = 2e-6
REFERENCE_FINGERS = 5
TIME_CONSTANT_LIMIT = 0.5e-9
AGREEMENT = 0.02  # the deck's second figures must agree within this fraction


# SWITCH RUNS

@dataclass
class SwitchRun:
    corner: str
    fingers: int  # of FINGER_WIDTH
    figures: dict
    run: str

    @property
    def width(self):
        return self.fingers * FINGER_WIDTH

    @property
    def vcmi(self):
        return self.figures["vcmi_v"]

    @property
    def ron(self):
        return self.figures["ron_ohm"]

    @property
    def ron_width(self):
        """On-resistance times width, ohm m."""
        return self.ron * self.width

    @property
    def capacitance(self):
        """Junction and overlap of one terminal, switch off."""
        return self.figures["junction_f"] + self.figures["overlap_f"]


def switch_run_name(corner, fingers):
    return f"top_plate_switch_{corner}_{fingers}f"


def check_fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizingError(f"the switch needs a whole number of fingers, at least 1, got {fingers!r}")
    return fingers


def render_switch_deck(corner, fingers, netlist=NETLIST):
    if corner not in CORNERS:
        raise SizingError(f"{corner!r} is not one of the switch corners {', '.join(CORNERS)}")
    check_fingers(fingers)
    return render_opamp_deck(SWITCH_DECK, CORNERS[corner], netlist, finger=f"{FINGER_WIDTH:.6g}",
                             fingers=str(fingers))


def agree(first_name, first, second_name, second):
    if not (first > 0 and second > 0) or abs(first - second) > AGREEMENT * max(first, second):
        raise SizingError(f"{first_name} = {first:.6g} and {second_name} = {second:.6g} differ by more than "
                          f"{100 * AGREEMENT:g}%")


def switch_figures(output):
    """The deck's figures, once each, with its two second figures held to the first."""
    figures = parse_figures(output, SWITCH_FIGURES)
    agree("ron_ohm", figures["ron_ohm"], "ron_step_ohm", figures["ron_step_ohm"])
    agree("junction_f + overlap_f", figures["junction_f"] + figures["overlap_f"], "ac_cap_f", figures["ac_cap_f"])
    if abs(figures["vcmi_off_v"] - figures["vcmi_v"]) > 1e-4:
        raise SizingError(f"VCMI moved from {figures['vcmi_v']:.6g} V to {figures['vcmi_off_v']:.6g} V "
                          "when the switch opened, though the deck buffers both terminals")
    for name in ("vcmi_v", "junction_f", "overlap_f"):
        positive(name, figures[name])
    return figures


def run_switch(corner, fingers, folder, netlist=NETLIST):
    output = run_ngspice("top_plate_switch.sp", render_switch_deck(corner, fingers, netlist), folder)
    return SwitchRun(corner, fingers, switch_figures(output), Path(folder).name)


def switch_runs(fingers, work=WORK, netlist=NETLIST):
    return {corner: run_switch(corner, fingers, Path(work) / switch_run_name(corner, fingers), netlist)
            for corner in CORNERS}


# SIZING

def worst_run(runs, key, what):
    if not isinstance(runs, dict) or not runs:
        raise SizingError(f"there are no switch runs to pick the {what} from")
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise SizingError(f"the switch runs lack {', '.join(missing)}")
    return max(runs.values(), key=key)


def switch_fingers(ron_width, capacitance, limit=TIME_CONSTANT_LIMIT):
    """The fewest fingers whose on-resistance times capacitance is within the limit."""
    exact = positive("on-resistance times width", ron_width) * positive("capacitance", capacitance) / \
        positive("time constant limit", limit)
    return math.ceil(exact / FINGER_WIDTH * (1 - 1e-12))


def time_constant_check(runs, capacitance, limit=TIME_CONSTANT_LIMIT):
    worst = worst_run(runs, lambda run: run.ron, "largest on-resistance")
    tau = worst.ron * positive("capacitance", capacitance)
    return Check("Top-plate switch time constant with Cs + Cf",
                 f"at most {limit * 1e9:g} ns at every corner",
                 f"{tau * 1e9:.3f} ns at {worst.corner}, {worst.fingers} fingers (run {worst.run})",
                 tau <= positive("time constant limit", limit) * (1 + 1e-12))


@dataclass
class TopPlateSwitch:
    reference: dict  # corner to SwitchRun at REFERENCE_FINGERS
    sized: dict  # corner to SwitchRun at the chosen fingers
    capacitance: float  # Cs + Cf it charges
    fingers: int
    worst: SwitchRun  # largest on-resistance times width of the reference runs
    loaded: SwitchRun  # largest terminal capacitance of the sized runs
    cp_without: float
    check: Check

    @property
    def width(self):
        return self.fingers * FINGER_WIDTH

    @property
    def cp(self):
        return self.cp_without + self.loaded.capacitance


def size_switch(reference, sized, capacitance, cp_without, limit=TIME_CONSTANT_LIMIT):
    """Sizes the switch from the reference runs and judges it on the runs at the chosen width."""
    worst = worst_run(reference, lambda run: run.ron_width, "largest on-resistance times width")
    fingers = switch_fingers(worst.ron_width, capacitance, limit)
    loaded = worst_run(sized, lambda run: run.capacitance, "largest capacitance")
    wrong = [run.run for run in sized.values() if run.fingers != fingers]
    if wrong:
        raise SizingError(f"runs {', '.join(wrong)} do not have the chosen {fingers} fingers")
    return TopPlateSwitch(reference, sized, capacitance, fingers, worst, loaded,
                          positive("Cp", cp_without), time_constant_check(sized, capacitance, limit))


def top_plate_switch(capacitance, cp_without, work=WORK, netlist=NETLIST, limit=TIME_CONSTANT_LIMIT):
    reference = switch_runs(REFERENCE_FINGERS, work, netlist)
    worst = worst_run(reference, lambda run: run.ron_width, "largest on-resistance times width")
    fingers = switch_fingers(worst.ron_width, capacitance, limit)
    return size_switch(reference, switch_runs(fingers, work, netlist), capacitance, cp_without, limit)


# NOTE

def note_lines(switch):
    worst, loaded = switch.worst, switch.loaded
    lines = [
        "## Top-plate switch",
        "",
        f"The top-plate switch is an sg13_lv_nmos at L = 0.13 um in fingers of {FINGER_WIDTH * 1e6:g} um, as the "
        "loop bench draws it, with its gate at VDD and both terminals at VCMI. VCMI is taken from an operating "
        "point of build/spice/mdac_ota.spice at each corner, in the same deck (mdac/sizing/top_plate_switch.sp), so "
        "the switch sees the level the op amp really makes. The on-resistance is 1/gds at zero vds, held to within "
        f"{100 * AGREEMENT:g}% of a 1 mV step across the channel. The capacitance that the switch adds to Cp is the "
        "junction and overlap capacitance of one terminal with the gate at VSS, as in amplify, held to an AC run of "
        "the same state. Each finger is its own device (ng=1, m= the finger count), so the junction term is that of "
        "unshared diffusions, an upper bound for a layout that shares them.",
        "",
        "Note that the kit's model gives wider fingers a lower on-resistance times width, so the figures below hold "
        f"for {FINGER_WIDTH * 1e6:g} um fingers only and the layout must keep them.",
        "",
        f"The switch must charge Cs + Cf ({switch.capacitance * 1e12:.3f} pF) with a time constant of at most "
        f"{TIME_CONSTANT_LIMIT * 1e9:g} ns at every corner. The worst corner is {worst.corner} "
        f"({worst.ron_width * 1e3:.2f} kohm um, run {worst.run}), which asks for {switch.fingers} fingers, "
        f"{switch.width * 1e6:g} um in all. The runs at that width give the last three columns.",
        "",
        "| Corner | VCMI | VDD - VCMI | Ron W | Ron at the width | Time constant | Junction and overlap | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, (_, _, _, temperature_c, supply) in CORNERS.items():
        reference, sized = switch.reference[corner], switch.sized[corner]
        lines.append(
            f"| {corner} ({temperature_c:g} C, {supply:.2f} V) | {reference.vcmi:.3f} V "
            f"| {supply - reference.vcmi:.3f} V | {reference.ron_width * 1e3:.2f} kohm um "
            f"| {sized.ron:.0f} ohm | {sized.ron * switch.capacitance * 1e9:.3f} ns "
            f"| {sized.capacitance * 1e15:.2f} fF | {reference.run}, {sized.run} |")
    lines += [
        "",
        f"The switch adds {loaded.capacitance * 1e15:.2f} fF to Cp, the most of the five corners "
        f"({loaded.corner}, run {loaded.run}). Cp is {switch.cp_without * 1e12:.4f} pF without it and "
        f"{switch.cp * 1e12:.4f} pF with it.",
    ]
    return lines
