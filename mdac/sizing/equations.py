import math
from dataclasses import dataclass

import mdac.comparator

from .devices import BOLTZMANN, DEVICE_FIELDS, FIRST_STAGE, STAGE


class SizingError(ValueError):
    pass


class BudgetError(SizingError):
    def __init__(self, budget):
        self.budget = budget
        super().__init__(f"{budget.name} does not close: {budget.total:.4g} is {100 * budget.fraction:.1f}% "
                         f"of {budget.limit:.4g}, above {100 * budget.target:.0f}%")


# INPUT CHECKS

def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def nonnegative(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SizingError(f"{name} must be a number of zero or more, got {value!r}")
    return float(value)


def require_keys(table, keys, what):
    if not isinstance(table, dict):
        raise SizingError(f"{what} must be a dict, got {type(table).__name__}")
    missing = [key for key in keys if key not in table]
    if missing:
        raise SizingError(f"{what} lacks {', '.join(missing)}")


def check_stage(stage):
    require_keys(stage, STAGE, "the stage inputs")
    if "comparator" in stage:
        raise SizingError("the stage inputs set a comparator capacitance, but the sizing takes it from "
                          "INPUT_CAP in mdac/comparator.py")
    for name, value in stage.items():
        for item in value if isinstance(value, tuple) else (value,):
            positive(name, item)
    for name in ("bits", "stage_bits", "units"):
        if not isinstance(stage[name], int):
            raise SizingError(f"{name} must be a whole number, got {stage[name]!r}")
    if stage["cap_spread"] >= 1:
        raise SizingError(f"cap_spread is a fraction, got {stage['cap_spread']!r}")
    if stage["stage_bits"] != 1:
        raise SizingError(f"stage_bits is {stage['stage_bits']!r}, but the sizing holds only for B = 1, because it "
                          "takes Cs = Cf: Cp is parasitic_ratio times 2C and the noise terms are written for two "
                          "equal capacitors")


def comparator_input_cap():
    """The most a comparator may put on each side of the stage input, from the comparator's own table."""
    if not hasattr(mdac.comparator, "INPUT_CAP"):
        raise SizingError("mdac/comparator.py sets no INPUT_CAP")
    return positive("INPUT_CAP of mdac/comparator.py", mdac.comparator.INPUT_CAP)


def check_devices(devices):
    require_keys(devices, FIRST_STAGE, "the device table")
    for name in FIRST_STAGE:
        require_keys(devices[name], DEVICE_FIELDS, f"device {name}")
        for key in DEVICE_FIELDS:
            positive(f"{name} {key}", devices[name][key])
        if not isinstance(devices[name]["fingers"], int):
            raise SizingError(f"{name} fingers must be a whole number, got {devices[name]['fingers']!r}")


# THESIS EQUATIONS

def thermal(temperature_c):
    kelvin = temperature_c + 273.15
    if not kelvin > 0:
        raise SizingError(f"temperature {temperature_c!r} C is below absolute zero")
    return BOLTZMANN * kelvin


def ktc_noise(capacitance, temperature_c):
    """rms kT/C noise of one sampled capacitor (section 2.3.1, Table 2)."""
    return math.sqrt(thermal(temperature_c) / positive("capacitance", capacitance))


def sampled_noise(capacitance, parasitic, temperature_c, stage_bits=1):
    """Input-referred variance of the differential flip-around stage, Cs = Cf = capacitance (EQ 54, both halves)."""
    if stage_bits != 1:
        raise SizingError(f"the sampled noise takes Cs = Cf, which holds only for B = 1, got B = {stage_bits!r}")
    total = 2 * positive("capacitance", capacitance)
    return 2 * thermal(temperature_c) * (total + nonnegative("parasitic", parasitic)) / total ** 2


def amplifier_noise(factor, feedback, cc, temperature_c, stage_bits=1):
    """Input-referred variance of a Miller op amp in the stage, EQ 58 of Appendix 2 with Cc for CLT, doubled for
    the two halves, times n."""
    if stage_bits != 1:
        raise SizingError("the op amp noise refers to the input through Cf / (Cs + Cf) = 1/2, which holds only for "
                          f"B = 1, got B = {stage_bits!r}")
    return positive("noise factor", factor) * thermal(temperature_c) / (
        3 * positive("feedback factor", feedback) * positive("Cc", cc))


def feedback_factor(unit, opamp, stage_bits=1):
    """EQ 30."""
    return positive("unit", unit) / (2 ** stage_bits * unit + nonnegative("opamp", opamp))


def load_terms(unit, opamp, next_unit, comparator, wiring=0.0, stage_bits=1):
    """The terms of EQ 31, plus wiring, which the thesis leaves out."""
    positive("unit", unit)
    nonnegative("opamp", opamp)
    return {
        "series": unit * ((2 ** stage_bits - 1) * unit + opamp) / (2 ** stage_bits * unit + opamp),
        "next_stage": 2 ** stage_bits * nonnegative("next_unit", next_unit),
        "comparators": (2 ** (stage_bits + 1) - 2) * nonnegative("comparator", comparator),
        "wiring": nonnegative("wiring", wiring),
    }


def load_capacitance(unit, opamp, next_unit, comparator, wiring=0.0, stage_bits=1):
    return sum(load_terms(unit, opamp, next_unit, comparator, wiring, stage_bits).values())


def minimum_gain(bits, stage_bits, unit, opamp):
    """EQ 38."""
    return 2 ** (bits - stage_bits) * (2 ** stage_bits * positive("unit", unit) + nonnegative("opamp", opamp)) / unit


def time_constants(bits):
    """EQ 39, time constants to settle to 1/2^N."""
    return positive("bits", bits) * math.log(2.0)


def stage_requirements(bits, stage_bits, clock, feedback, full_scale):
    """Table 5 of section 4.3, as bounds."""
    return {
        "gain": 2 ** (bits - stage_bits) / positive("feedback factor", feedback),
        "time_constant": 1 / (2 * positive("clock", clock) * time_constants(bits)),
        "capacitor_match": 1 / 2 ** bits,
        "noise": positive("full scale", full_scale) / 2 ** bits,
    }


def slew_time(step, current, cc):
    return positive("step", step) * positive("Cc", cc) / positive("current", current)


def crossover(gm1, feedback, cc):
    return positive("feedback factor", feedback) * positive("gm1", gm1) / (2 * math.pi * positive("Cc", cc))


def phase_margin(gm1, gm2, feedback, cc, load, first_stage_cap, nulling_resistor):
    """Two-pole Miller loop with a nulling resistor, in degrees at the loop crossover f gm1 / Cc."""
    wc = 2 * math.pi * crossover(gm1, feedback, cc)
    c1 = positive("C1", first_stage_cap)
    cl = positive("load", load)
    rz = positive("Rz", nulling_resistor)
    second = positive("gm2", gm2) * cc / (c1 * cc + c1 * cl + cc * cl)
    third = 1 / (rz * c1)
    zero = math.atan(wc * cc * (1 / gm2 - rz))  # a lag for Rz below 1/gm2, a lead above
    return 90 - math.degrees(math.atan(wc / second) + math.atan(wc / third) + zero)


# BUDGETS AND CHECKS

@dataclass
class Check:
    name: str
    requirement: str
    value: str
    met: bool


@dataclass
class Budget:
    name: str
    terms: list
    limit: float
    target: float = 0.8
    rss: bool = False

    @property
    def total(self):
        if self.rss:
            return math.sqrt(sum(value ** 2 for _, value in self.terms))
        return sum(value for _, value in self.terms)

    @property
    def fraction(self):
        return self.total / self.limit

    @property
    def closes(self):
        return self.total <= self.target * self.limit * (1 + 1e-12)

    def require(self):
        if not self.closes:
            raise BudgetError(self)
        return self


def noise_budget(capacitance, parasitic, cc, factor, feedback, temperature_c, limit, target=1.0, name="Noise",
                 stage_bits=1):
    terms = [
        ("Sampled on Cs and Cf", math.sqrt(sampled_noise(capacitance, parasitic, temperature_c, stage_bits))),
        ("Op amp during amplify", math.sqrt(amplifier_noise(factor, feedback, cc, temperature_c, stage_bits))),
    ]
    return Budget(name, terms, positive("limit", limit), target, rss=True).require()


def residue_budget(gain_db, feedback, output_range, linear_time, loop_crossover, ratio_error, largest_difference,
                   allocations, limit, target=0.8, name="Residue error"):
    gain = 10 ** (positive("gain", gain_db) / 20)
    terms = [
        ("Static gain error",
         positive("output range", output_range) / (gain * positive("feedback factor", feedback))),
        ("Linear settling", output_range * math.exp(-2 * math.pi * positive("crossover", loop_crossover)
                                                    * positive("linear time", linear_time))),
        ("Extracted Cs/Cf ratio", positive("ratio error", ratio_error) * positive("difference", largest_difference)),
    ]
    terms += [(label, nonnegative(label, value)) for label, value in allocations]
    return Budget(name, terms, positive("limit", limit), target).require()


def supply_budget(branches, limit, target=0.8):
    terms = [(label, nonnegative(label, value)) for label, value in branches]
    return Budget("Supply current", terms, positive("limit", limit), target).require()


def slew_budget(step, current, cc, allowance):
    terms = [("Slewing", slew_time(step, current, cc))]
    return Budget("Slewing", terms, positive("allowance", allowance), 1.0).require()


def judged(build, *args, **kwargs):
    """A budget that does not close is kept for the report rather than stopping it."""
    try:
        return build(*args, **kwargs)
    except BudgetError as error:
        return error.budget

