import math
from dataclasses import dataclass, field

from .devices import DEVICE_LABELS, FIRST_STAGE, RUNS, STAGE, WORK
from .equations import (Check, check_devices, check_stage, comparator_input_cap, crossover, feedback_factor, judged,
                        load_terms, minimum_gain, noise_budget, phase_margin, require_keys, residue_budget,
                        slew_budget, slew_time, stage_requirements, supply_budget, time_constants)
from .runs import headroom_check, headroom_runs, headroom_table, noise_factor, run_first_stage, smallest_margin
from . import loop_model, noise_bandwidth, settling, skew, supply, switches


# SIZING

@dataclass
class Sizing:
    stage: dict
    devices: dict
    runs: dict
    values: dict = field(default_factory=dict)
    budgets: dict = field(default_factory=dict)
    factors: dict = field(default_factory=dict)
    margins: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    headroom: list = field(default_factory=list)
    headroom_rows: list = field(default_factory=list)
    measured: bool = False
    switch: object = None
    loop_models: dict = field(default_factory=dict)
    settling: object = None
    branch_runs: dict = field(default_factory=dict)
    supply_budgets: dict = field(default_factory=dict)
    noise_runs: dict = field(default_factory=dict)

    @property
    def unmet(self):
        return [budget.name for budget in self.budgets.values() if not budget.closes] + \
               [check.name for check in self.checks if not check.met]


def size(stage=STAGE, devices=FIRST_STAGE, runs=None, headroom_rows=None, work=WORK, measured=True):
    """The sizing from the thesis's equations, and with measured=True the runs of the op amp's own netlist."""
    check_stage(stage)
    check_devices(devices)
    if runs is None:
        runs = {name: run_first_stage(name, devices, setting["corner"], setting["temperature"], setting["supply"],
                                      work / name) for name, setting in RUNS.items()}
    require_keys(runs, RUNS, "the first-stage runs")
    result = Sizing(stage, devices, runs)
    value = result.values
    bits, stage_bits = stage["bits"], stage["stage_bits"]
    spread = stage["cap_spread"]
    hot = stage["noise_temperature"]

    # CAPACITORS
    side = stage["unit_side"]
    value["unit"] = stage["mim_area_cap"] * side ** 2 + stage["mim_edge_cap"] * 4 * side
    value["c"] = c = value["unit"] * stage["units"]
    value["cp_without_switch"] = cp = stage["parasitic_ratio"] * 2 * c
    if measured:
        result.measured = True
        result.switch = switches.top_plate_switch(2 * c, cp, work)
        value["switch_fingers"] = result.switch.fingers
        value["switch_cap"] = result.switch.loaded.capacitance
        cp = result.switch.cp
    value["cp"] = cp
    value["f"] = f = feedback_factor(c, cp, stage_bits)
    value["comparator"] = comparator_input_cap()
    value["load_terms"] = load_terms(c, cp, stage["next_stage_unit"], value["comparator"], stage["wiring"],
                                     stage_bits)
    value["load"] = load = sum(value["load_terms"].values())
    lsb = stage["full_scale"] / 2 ** bits
    area = side ** 2 * 1e12
    value["ratio_sigma"] = math.sqrt(2) * stage["mim_mismatch"] / math.sqrt(area) / math.sqrt(stage["units"])

    # NOISE
    cc = stage["cc"]
    cases = {"sizing": (-spread, "tt_125"), "slow_hot": (spread, "slow_hot")}
    for case, (scale, run) in cases.items():
        result.factors[run] = noise_factor(runs[run], f, cc * (1 + scale))
    result.factors["tt_27"] = noise_factor(runs["tt_27"], f, cc)
    value["noise_limit"] = lsb / 4
    for case, (scale, run) in cases.items():
        result.budgets[f"noise_{case}"] = judged(
            noise_budget, c * (1 + scale), cp * (1 + scale), cc * (1 + scale), result.factors[run].total, f, hot,
            value["noise_limit"], name=f"Noise, {'sizing case' if case == 'sizing' else case}",
            stage_bits=stage_bits)
    if measured:
        result.noise_runs = noise_bandwidth.noise_runs(tuple(cases), work, cc=cc, spread=spread)
        for case, (loop, opamp) in result.noise_runs.items():
            scale = cases[case][0]
            value[f"noise_bandwidth_{case}"] = loop.bandwidth
            result.budgets[f"noise_measured_{case}"] = judged(
                noise_bandwidth.measured_noise_budget, c * (1 + scale), cp * (1 + scale), opamp, loop, hot,
                value["noise_limit"],
                name=f"Noise with the measured loop, {'sizing case' if case == 'sizing' else case}")
    sizing_noise = result.budgets["noise_sizing"]
    value["noise_left"] = math.sqrt(max(value["noise_limit"] ** 2 - sizing_noise.total ** 2, 0))

    # GAIN AND SETTLING
    value["gain_min"] = minimum_gain(bits, stage_bits, c, cp)
    value["gain_min_ideal"] = minimum_gain(bits, stage_bits, c, 0)
    value["swing_gain"] = 10 ** (stage["swing_gain_db"] / 20)
    value["constants_eq39"] = time_constants(bits)
    value["requirements"] = stage_requirements(bits, stage_bits, stage["clock"], f, stage["full_scale"])
    value["linear_time"] = linear = stage["amplify"] - stage["slew_allowance"]
    value["constants"] = math.log(1 / stage["settling_fraction"])
    value["tau_max"] = linear / value["constants"]
    value["crossover_needed"] = 1 / (2 * math.pi * value["tau_max"])
    value["gm1_needed"] = 2 * math.pi * value["crossover_needed"] * cc * (1 + spread) / f
    value["crossover_tt"] = crossover(runs["tt_27"].figures["gm1"], f, cc)
    value["crossover_slow_hot"] = crossover(runs["slow_hot"].figures["gm1"], f, cc * (1 + spread))

    # SLEW
    current = devices["pair"]["current"]
    value["slew_rate_tt"] = current / cc
    value["slew_time_tt"] = slew_time(stage["output_step"], current, cc)
    value["slew_rate_slow_hot"] = current / (cc * (1 + spread))
    result.budgets["slew"] = judged(slew_budget, stage["output_step"], current, cc * (1 + spread),
                                    stage["slew_allowance"])
    value["dac_time_left"] = stage["slew_allowance"] - result.budgets["slew"].total
    value["second_stage_needed"] = current + load * (1 + spread) * value["slew_rate_slow_hot"]
    value["second_stage_side"] = stage["second_stage"] / 2

    # RESIDUE
    allocations = [("Charge injection and clock feedthrough", stage["charge_injection"]),
                   ("Systematic op amp offset", stage["opamp_offset"]),
                   ("Reference settling", stage["reference_settling"])]
    value["largest_difference"] = stage["vref"] * (1 - 1 / 2 ** (stage_bits + 1))
    value["residue_limit"] = lsb / 2 * 2 ** stage_bits
    for case, loop in (("needed", value["crossover_needed"]), ("table", value["crossover_slow_hot"])):
        result.budgets[f"residue_{case}"] = judged(
            residue_budget, stage["swing_gain_db"], f, stage["vref"], linear, loop, stage["ratio_error"],
            value["largest_difference"], allocations, value["residue_limit"],
            name="Residue error at the " + ("needed crossover" if case == "needed" else "device table's crossover"))

    # SUPPLY
    branches = [("First stage tail", 2 * current), ("Second stage, both sides", stage["second_stage"]),
                ("Gain-boost amplifiers, four", stage["boosters"]),
                ("CMFB, replica VCMI and bias branches", stage["cmfb_and_bias"]),
                ("Comparators, logic, clock buffers, bootstrap (dynamic)", stage["dynamic"])]
    result.budgets["supply"] = judged(supply_budget, branches, stage["supply_limit"])
    if measured:
        result.branch_runs = supply.branch_runs(work)
        result.supply_budgets = supply.supply_tables(result.branch_runs, stage["dynamic"], stage["supply_limit"])
        del result.budgets["supply"]
        for corner, budget in result.supply_budgets.items():
            result.budgets[f"supply_{corner}"] = budget
        fullest = result.supply_budgets[supply.worst_table(result.supply_budgets)]
    value["supply_with_slew"] = (fullest if measured else result.budgets["supply"]).total + 2 * max(
        value["second_stage_needed"] - value["second_stage_side"], 0)

    # PHASE MARGIN
    gm1_tt = runs["tt_27"].figures["gm1"]
    value["phase_margins"] = [
        (rz, c1, phase_margin(gm1_tt, stage["gm2"], f, cc, load, c1, rz),
         phase_margin(gm1_tt, stage["gm2"], f, cc / 2, load, c1, rz))
        for rz in stage["nulling_resistor"] for c1 in stage["first_stage_cap"]]

    # LOOP MODEL AND SETTLING
    if measured:
        result.loop_models = {corner: loop_model.run_loop_model(corner, work) for corner in loop_model.CORNERS}
        result.settling = settling.run_settling(work)
        result.budgets["settling"] = result.settling.budget
    value["skew_limit"] = skew.stage_skew_limit(stage)

    # CHECKS
    limit = stage["phase_margin_limit"]
    worst = min(row[2] for row in value["phase_margins"])
    best_fault = max(row[3] for row in value["phase_margins"])
    result.margins = [(name, *smallest_margin(runs[name])) for name in RUNS]
    tightest = min(result.margins, key=lambda item: item[2])
    result.checks = [
        Check("Crossover at slow_hot", f"at least {value['crossover_needed'] / 1e6:.1f} MHz",
              f"{value['crossover_slow_hot'] / 1e6:.1f} MHz (run slow_hot)",
              value["crossover_slow_hot"] >= value["crossover_needed"]),
        Check("First stage in saturation in the noise deck", "every vds - vdsat above 0",
              f"{tightest[2] * 1e3:.0f} mV, {DEVICE_LABELS[tightest[1]]} (run {tightest[0]})", tightest[2] > 0),
    ]

    if not measured:
        result.checks[1:1] = [
            Check("Second stage keeps up with the first stage's slew",
                  f"at least {value['second_stage_needed'] * 1e6:.0f} uA a side",
                  f"{value['second_stage_side'] * 1e6:.0f} uA a side",
                  value["second_stage_side"] >= value["second_stage_needed"])]
        result.checks[2:2] = [
            Check("Phase margin with Cc at tt", f"at least {limit:.0f} degrees",
                  f"{worst:.1f} degrees, the least of {len(value['phase_margins'])} rows", worst >= limit),
            Check("Phase margin with Cc halved at tt", f"under {limit:.0f} degrees, so the fault fails",
                  f"{best_fault:.1f} degrees, the most of {len(value['phase_margins'])} rows", best_fault < limit)]
    if measured:
        result.checks += loop_model.loop_checks(result.loop_models, limit)
        result.checks += [result.settling.check, result.switch.check]
        outside = {case: opamp.outside for case, (_, opamp) in result.noise_runs.items() if opamp.outside}
        result.checks.append(Check(
            "Op amp in saturation in its own noise run", "every first-stage vds - vdsat above 0",
            "; ".join(f"{', '.join(devices)} (case {case})" for case, devices in outside.items()) or "met in both cases",
            not outside))

    if headroom_rows is None:
        headroom_rows = headroom_runs(work)
    result.headroom = headroom_table(headroom_rows, stage["swing_gain_db"])
    result.headroom_rows = headroom_rows
    result.checks.append(headroom_check(headroom_rows, stage["swing_gain_db"]))
    return result


