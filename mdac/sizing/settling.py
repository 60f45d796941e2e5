import math
from dataclasses import dataclass
from pathlib import Path

from .devices import NETLIST, STAGE, WORK
from .equations import Budget, Check, SizingError, positive
from .loop_model import model_loop, run_operating_point

CORNER = "slow_hot"
DAC_TIME = 0.5e-9  # s, the DAC switches settle before the loop takes over


# SLEW RATES

def slew_rates(first_stage_current, load_current, cc, load):
    """Output slew rate each side of the loop can hold, in V/s.

    The first stage's current per side limits both edges through Cc. On the rising edge the second
    stage's NMOS is off, so its PMOS load alone carries the Cc current and charges the load.
    """
    cc = positive("Cc", cc)
    through_cc = positive("first-stage current", first_stage_current) / cc
    rising = positive("second-stage load current", load_current) / (cc + positive("load", load))
    return {"rising": min(through_cc, rising), "falling": through_cc}


def slowest_edge(rates):
    if not isinstance(rates, dict) or not rates:
        raise SizingError("slew rates must be a dict of edges")
    for edge, rate in rates.items():
        positive(f"{edge} slew rate", rate)
    return min(rates, key=rates.get)


# SETTLING BUDGET

def settling_budget(step, first_stage_current, load_current, cc, load, crossover, fraction, window,
                    dac_time=DAC_TIME):
    rates = slew_rates(first_stage_current, load_current, cc, load)
    edge = slowest_edge(rates)
    fraction = positive("settling fraction", fraction)
    if fraction >= 1:
        raise SizingError(f"the settling fraction is {fraction!r}, not below 1")
    constants = math.log(1 / fraction)
    tau = 1 / (2 * math.pi * positive("crossover", crossover))
    terms = [(f"Slewing {positive('step', step):.2f} V, {edge} edge", step / rates[edge]),
             ("DAC switches", positive("DAC time", dac_time)),
             (f"Linear settling, {constants:.2f} time constants of {tau * 1e9:.2f} ns", constants * tau)]
    return Budget("Slewing and settling", terms, positive("window", window), 1.0)


# CHECK AT SLOW_HOT

@dataclass
class Settling:
    run: str
    first_stage_current: float
    load_current: float
    cc: float
    load: float  # the network's load plus the op amp's own output capacitance
    crossover: float  # the loop model's, at the corner with the sizing's slow_hot capacitors
    margin: float
    rates: dict
    budget: Budget

    @property
    def check(self):
        return Check("Slewing and settling at slow_hot", f"at most {self.budget.limit * 1e9:.1f} ns",
                     f"{self.budget.total * 1e9:.1f} ns (run {self.run})", self.budget.closes)


def settling_from_point(point, stage=STAGE):
    if point.corner != CORNER:
        raise SizingError(f"the settling check is made at {CORNER}, not at {point.corner}")
    model = model_loop(point, stage)
    first = abs(point.device("xm1p", "ids"))
    second = abs(point.device("xm2lp", "ids"))
    load = model.load.total + model.inputs.c_out
    budget = settling_budget(stage["output_step"], first, second, model.inputs.cc, load, model.margin.crossover,
                             stage["settling_fraction"], stage["amplify"])
    return Settling(point.run, first, second, model.inputs.cc, load, model.margin.crossover, model.margin.degrees,
                    slew_rates(first, second, model.inputs.cc, load), budget)


def run_settling(work=WORK, netlist=NETLIST, stage=STAGE):
    point = run_operating_point(CORNER, Path(work) / f"operating_point_{CORNER}", netlist)
    return settling_from_point(point, stage)


# NOTE

def note_lines(result):
    budget = result.budget
    rows = [f"| {label} | {value * 1e9:.2f} ns | {100 * value / budget.limit:.1f}% |" for label, value in budget.terms]
    rows.append(f"| **Total** | **{budget.total * 1e9:.2f} ns** | **{100 * budget.fraction:.1f}%** |")
    return [
        f"The check is made at slow_hot with the sizing's capacitors 10% high and the real load, "
        f"{result.load * 1e12:.2f} pF a side with the CMFB capacitors, the comparators' input capacitance and "
        f"the op amp's own output capacitance. The first stage delivers {result.first_stage_current * 1e6:.1f} uA "
        f"a side through Cc ({result.cc * 1e12:.3f} pF), and on the rising edge the second stage's PMOS load "
        f"carries {result.load_current * 1e6:.1f} uA for Cc and the load alone (run {result.run}). That gives "
        f"{result.rates['rising'] * 1e-6:.0f} V/us rising and {result.rates['falling'] * 1e-6:.0f} V/us falling. "
        f"The time constant is 1 / (2 pi fc) with fc the loop model's crossover at slow_hot, "
        f"{result.crossover / 1e6:.1f} MHz.",
        "",
        "| Term | Time | Of the window |",
        "|---|---|---|",
        *rows,
        "",
        f"The window is {budget.limit * 1e9:.1f} ns, so the budget {'closes' if budget.closes else 'does not close'}.",
    ]
