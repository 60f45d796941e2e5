from pathlib import Path

from .devices import NETLIST, STAGE, WORK
from .equations import Budget, SizingError, nonnegative, positive
from .runs import parse_figures, render_opamp_deck, run_ngspice

BRANCH_DECK = Path(__file__).resolve().parent / "branches.sp"

# Models, temperature in C and VDD of signoff's three corners
SUPPLY_CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", 125.0, 1.08),
    "fast_cold": ("mos_ff", "res_bcs", "cap_bcs", -40.0, 1.32),
}

# Every branch from VDD, by the figure the deck prints
BRANCHES = (
    ("tail_ua", "First stage tail (XMT)"),
    ("second_stage_p_ua", "Second stage load, VOUTP (XM2LP)"),
    ("second_stage_n_ua", "Second stage load, VOUTN (XM2LN)"),
    ("booster_p_ua", "Gain booster bias, positive side (XMBIP)"),
    ("booster_n_ua", "Gain booster bias, negative side (XMBIN)"),
    ("cmfb_reference_ua", "CMFB reference (XMRL)"),
    ("vcmi_replica_ua", "VCMI replica (XMB4 through XRREP)"),
    ("cascode_replica_ua", "Cascode replica (XMB6 through XRCAS)"),
    ("bias_diode_ua", "PMOS bias diode (XMB2)"),
    ("ibias_ua", "IBIAS"),
)
BRANCH_FIGURES = ("supply_ua", "output_cm_v") + tuple(name for name, _ in BRANCHES)
CLOSURE = 1.0  # uA, the most the branches may differ from the VDD source
DYNAMIC_LABEL = "Comparators, logic, clock buffers, bootstrap (dynamic)"

# The opamp bench's supply at each corner, IBIAS included (doc/mdac_ota.md, netlist of commit 66656b8)
OPAMP_BENCH_UA = {"tt": 616.0, "slow_hot": 577.0, "fast_cold": 673.0}


def branch_run_name(corner):
    return f"branches_{corner}"


def render_branch_deck(corner, netlist=NETLIST):
    if corner not in SUPPLY_CORNERS:
        raise SizingError(f"{corner!r} is not one of the supply corners {', '.join(SUPPLY_CORNERS)}")
    return render_opamp_deck(BRANCH_DECK, SUPPLY_CORNERS[corner], netlist)


def branch_currents(text, run):
    """The branch currents in A from a run's output, after checking that they add up to the VDD source."""
    figures = parse_figures(text, BRANCH_FIGURES)
    branches = {name: nonnegative(name, figures[name]) * 1e-6 for name, _ in BRANCHES}
    source = positive("supply_ua", figures["supply_ua"]) * 1e-6
    difference = sum(branches.values()) - source
    if abs(difference) > CLOSURE * 1e-6:
        raise SizingError(f"the branches of run {run} add up to {sum(branches.values()) * 1e6:.2f} uA, "
                          f"{difference * 1e6:+.2f} uA from the {source * 1e6:.2f} uA of the VDD source, "
                          f"more than {CLOSURE:g} uA, so a branch is missing from the table")
    return {"corner": run.removeprefix("branches_"), "run": run, "branches": branches, "source": source,
            "output_cm_v": figures["output_cm_v"]}


def run_branches(corner, folder, netlist=NETLIST):
    output = run_ngspice("branches.sp", render_branch_deck(corner, netlist), folder)
    return branch_currents(output, Path(folder).name)


def branch_runs(work=WORK, netlist=NETLIST):
    return {corner: run_branches(corner, Path(work) / branch_run_name(corner), netlist) for corner in SUPPLY_CORNERS}


def supply_tables(measured, dynamic=STAGE["dynamic"], limit=STAGE["supply_limit"], target=0.8):
    """One supply budget a corner, the measured op amp branches and the planned dynamic current."""
    if not isinstance(measured, dict):
        raise SizingError("the branch runs must be a dict of corners")
    missing = [corner for corner in SUPPLY_CORNERS if corner not in measured]
    if missing:
        raise SizingError(f"the branch runs lack {', '.join(missing)}")
    budgets = {}
    for corner in SUPPLY_CORNERS:
        run = measured[corner]
        if not isinstance(run, dict) or not isinstance(run.get("branches"), dict):
            raise SizingError(f"the branch run of {corner} holds no branch currents")
        absent = [name for name, _ in BRANCHES if name not in run["branches"]]
        if absent:
            raise SizingError(f"the branch run of {corner} lacks {', '.join(absent)}")
        terms = [(label, nonnegative(label, run["branches"][name])) for name, label in BRANCHES]
        terms.append((DYNAMIC_LABEL, nonnegative("dynamic", dynamic)))
        budgets[corner] = Budget(f"Supply current, {corner}", terms, positive("limit", limit), target)
    return budgets


def worst_table(budgets):
    """The corner whose table is the fullest."""
    if not budgets:
        raise SizingError("there are no supply tables")
    return max(budgets, key=lambda corner: budgets[corner].total)


def supply_lines(budgets, measured):
    """Markdown lines of the measured supply tables for doc/mdac_sizing.md."""
    corners = list(SUPPLY_CORNERS)
    budget = budgets[corners[0]]
    limit = budget.limit
    header = ["Branch"] + [f"{corner} ({measured[corner]['run']})" for corner in corners]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for index, (label, _) in enumerate(budget.terms):
        lines.append(f"| {label} | " + " | ".join(f"{budgets[corner].terms[index][1] * 1e6:.1f} uA"
                                                   for corner in corners) + " |")
    lines.append("| **Total** | " + " | ".join(f"**{budgets[corner].total * 1e6:.0f} uA, "
                                               f"{100 * budgets[corner].fraction:.1f}%**" for corner in corners)
                 + " |")
    lines.append("| VDD source of the run | " + " | ".join(f"{measured[corner]['source'] * 1e6:.1f} uA"
                                                         for corner in corners) + " |")
    worst = worst_table(budgets)
    open_corners = [corner for corner in corners if not budgets[corner].closes]
    verdict = ("so the supply closes at every corner" if not open_corners
               else f"so the supply does not close at {', '.join(open_corners)}")
    text = (f"The op amp branches are the currents from VDD in runs of mdac/sizing/branches.sp, the op amp netlist at "
            f"its amplify operating point with the DC loop and CMFB hold of the headroom cases. Every run's branches "
            f"add up to its VDD source within {CLOSURE:g} uA. The dynamic current is the planned "
            f"{budget.terms[-1][1] * 1e6:.0f} uA. The fullest table is {worst}, at "
            f"{100 * budgets[worst].fraction:.1f}% of {limit * 1e3:g} mA against the {100 * budget.target:.0f}% "
            f"target, {verdict}.")
    return [text, ""] + lines
