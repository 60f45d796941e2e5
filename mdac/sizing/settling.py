import json
import math
from dataclasses import dataclass
from pathlib import Path

from .devices import NETLIST, STAGE, WORK
from .equations import Budget, Check, SizingError, positive, require_keys
from .loop_model import model_loop, run_operating_point

CORNER = "slow_hot"
DAC_TIME = 0.5e-9  # s, the DAC switches settle before the loop takes over
BENCH_RESULT = Path(__file__).resolve().parent / "settling_bench.json"
BENCH_FIGURES = ("output_step_v", "slope_v_per_us", "slew_ns", "settle_ns", "error_lsb")
LOOP_FIGURES = ("pm_deg", "ugf_mhz")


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


# SETTLING BENCH AT SLOW_HOT

@dataclass
class BenchResult:
    command: str
    run: str
    figures: dict
    loop: dict

    @property
    def step(self):
        return self.figures["output_step_v"]

    @property
    def slope(self):
        return self.figures["slope_v_per_us"] * 1e6


def read_bench_result(path=BENCH_RESULT):
    """The settling bench's figures at slow_hot, as the result file written by mdac.sizing.bench_result keeps them."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"the settling bench result {path} cannot be read: {error}") from error
    require_keys(table, ("command", "commit", "run", "corner", "settling", "loop"), f"the settling bench result {path}")
    if table["corner"] != CORNER:
        raise SizingError(f"the settling bench result is from {table['corner']!r}, not {CORNER}")
    require_keys(table["settling"], BENCH_FIGURES, "the settling bench figures")
    require_keys(table["loop"], LOOP_FIGURES, "the loop bench figures")
    figures = {name: positive(name, table["settling"][name]) for name in BENCH_FIGURES}
    loop = {name: positive(name, table["loop"][name]) for name in LOOP_FIGURES}
    return BenchResult(str(table["command"]), str(table["run"]), figures, loop)


# SETTLING BUDGET

def settling_budget(step, first_stage_current, load_current, cc, load, crossover, fraction, window,
                    dac_time=DAC_TIME, slope=None):
    """Slewing, DAC and linear settling in the amplify window.

    With slope (V/s per side, from the settling bench) the step is slewed at that slope, otherwise at the
    slowest edge of the hand rates.
    """
    rates = slew_rates(first_stage_current, load_current, cc, load)
    fraction = positive("settling fraction", fraction)
    if fraction >= 1:
        raise SizingError(f"the settling fraction is {fraction!r}, not below 1")
    constants = math.log(1 / fraction)
    tau = 1 / (2 * math.pi * positive("crossover", crossover))
    step = positive("step", step)
    if slope is None:
        edge = slowest_edge(rates)
        slewing = (f"Slewing {step:.2f} V, {edge} edge", step / rates[edge])
    else:
        slope = positive("bench slope", slope)
        slewing = (f"Slewing {step:.2f} V at {slope * 1e-6:.0f} V/us, settling bench", step / slope)
    terms = [slewing,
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
    bench: BenchResult

    @property
    def slew_time(self):
        """The slewing and DAC terms, which the bench's slew time spans from PH2 rise."""
        return self.budget.terms[0][1] + self.budget.terms[1][1]

    @property
    def check(self):
        return Check("Slewing and settling at slow_hot", f"at most {self.budget.limit * 1e9:.1f} ns",
                     f"{self.budget.total * 1e9:.1f} ns (run {self.run})", self.budget.closes)


def settling_from_point(point, stage=STAGE, bench=None):
    if point.corner != CORNER:
        raise SizingError(f"the settling check is made at {CORNER}, not at {point.corner}")
    model = model_loop(point, stage)
    first = abs(point.device("xm1p", "ids"))
    second = abs(point.device("xm2lp", "ids"))
    load = model.load.total + model.inputs.c_out
    bench = read_bench_result() if bench is None else bench
    budget = settling_budget(bench.step, first, second, model.inputs.cc, load, model.margin.crossover,
                             stage["settling_fraction"], stage["amplify"], slope=bench.slope)
    return Settling(point.run, first, second, model.inputs.cc, load, model.margin.crossover, model.margin.degrees,
                    slew_rates(first, second, model.inputs.cc, load), budget, bench)


def run_settling(work=WORK, netlist=NETLIST, stage=STAGE, bench=None):
    point = run_operating_point(CORNER, Path(work) / f"operating_point_{CORNER}", netlist)
    return settling_from_point(point, stage, bench)


# NOTE

def note_lines(result):
    budget = result.budget
    bench = result.bench
    rows = [f"| {label} | {value * 1e9:.2f} ns | {100 * value / budget.limit:.1f}% |" for label, value in budget.terms]
    rows.append(f"| **Total** | **{budget.total * 1e9:.2f} ns** | **{100 * budget.fraction:.1f}%** |")
    return [
        f"The check is made at slow_hot with the sizing's capacitors 10% high. The step and the slope are the "
        f"settling bench's at slow_hot on the schematic ({bench.step:.3f} V, the largest step of a side, and "
        f"{bench.slope * 1e-6:.1f} V/us on the rising side, from `{bench.command}`, run {bench.run}). The "
        f"bench measured {bench.figures['slew_ns']:.2f} ns of slewing from PH2 rise and settled into 0.03% "
        f"of Vref after {bench.figures['settle_ns']:.2f} ns. By hand, with the real load of "
        f"{result.load * 1e12:.2f} pF a side, the first stage delivers {result.first_stage_current * 1e6:.1f} uA "
        f"a side through Cc ({result.cc * 1e12:.3f} pF) and the rising side's PMOS load carries "
        f"{result.load_current * 1e6:.1f} uA (run {result.run}), which gives "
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
