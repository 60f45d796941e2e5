from pathlib import Path

import pytest

from benchdeck import NGSPICE_DIR, run_bench
from mdac.sizing import SizingError
from mdac.sizing.supply import (BRANCHES, OPAMP_BENCH_UA, SUPPLY_CORNERS, branch_currents, run_branches,
                                supply_lines, supply_tables, worst_table)

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "mdac_ota.spice"
OPAMP_BENCH = ROOT / "mdac" / "benches" / "opamp.sp"
PASSIVES = (f".lib {NGSPICE_DIR}/models/cornerRES.lib res_typ\n"
            f".lib {NGSPICE_DIR}/models/cornerCAP.lib cap_typ\n")
LIMIT = 1e-3
DYNAMIC = 80e-6


def printed(branches_ua, supply_ua=None, leave_out=()):
    """Run output as the branch deck prints it, currents in uA."""
    if supply_ua is None:
        supply_ua = sum(branches_ua.values())
    figures = {"supply_ua": supply_ua, "output_cm_v": 0.6, **branches_ua}
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items() if name not in leave_out)


def spread(total_ua):
    """Ten branches adding up to total_ua, the tail taking what the others leave."""
    branches = {name: 10.0 for name, _ in BRANCHES}
    branches["tail_ua"] = total_ua - 10.0 * (len(BRANCHES) - 1)
    return branches


def measured(totals_ua):
    return {corner: branch_currents(printed(spread(total)), f"branches_{corner}")
            for corner, total in zip(SUPPLY_CORNERS, totals_ua)}


# TABLE AGAINST THE 80 % TARGET
# The op amp takes 800 uA less the 80 uA dynamic current at the limit.

def test_a_table_just_under_80_percent_closes():
    budgets = supply_tables(measured([719.9, 600, 650]), DYNAMIC, LIMIT)
    assert budgets["tt"].fraction == pytest.approx(0.7999)
    assert all(budget.closes for budget in budgets.values())


def test_a_table_just_past_80_percent_does_not_close():
    budgets = supply_tables(measured([600, 650, 720.1]), DYNAMIC, LIMIT)
    assert budgets["fast_cold"].fraction == pytest.approx(0.8001)
    assert not budgets["fast_cold"].closes
    assert budgets["tt"].closes and budgets["slow_hot"].closes
    assert "does not close at fast_cold" in supply_lines(budgets, measured([600, 650, 720.1]))[0]


@pytest.mark.parametrize("totals, fullest", [([600, 650, 700], "fast_cold"), ([700, 650, 600], "tt")])
def test_the_fullest_corner_is_named_in_both_orders(totals, fullest):
    assert worst_table(supply_tables(measured(totals), DYNAMIC, LIMIT)) == fullest


# GARBLED OR INCOMPLETE RUNS

@pytest.mark.parametrize("missing", ["ibias_ua", "booster_n_ua", "supply_ua"])
def test_a_missing_branch_in_the_output_fails(missing):
    with pytest.raises(SizingError, match=missing):
        branch_currents(printed(spread(600), leave_out=(missing,)), "branches_tt")


@pytest.mark.parametrize("offset_ua", [1.5, -1.5])
def test_a_sum_that_does_not_match_the_source_fails(offset_ua):
    with pytest.raises(SizingError, match="VDD source"):
        branch_currents(printed(spread(600), supply_ua=600 + offset_ua), "branches_tt")


def test_a_sum_within_1_ua_of_the_source_passes():
    assert branch_currents(printed(spread(600), supply_ua=600.9), "branches_tt")["source"] == pytest.approx(600.9e-6)


def test_a_garbled_current_fails():
    with pytest.raises(SizingError, match="tail_ua"):
        branch_currents(printed(spread(600)).replace("tail_ua = 510", "tail_ua = 5l0"), "branches_tt")


def test_a_corner_missing_from_the_runs_fails():
    runs = measured([600, 650, 700])
    del runs["slow_hot"]
    with pytest.raises(SizingError, match="slow_hot"):
        supply_tables(runs, DYNAMIC, LIMIT)


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(SizingError, match="nokit"):
        run_branches("nokit", tmp_path / "run", NETLIST)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="make netlists"):
        run_branches("tt", tmp_path / "run", tmp_path / "none.spice")


# SECOND SIMULATION
# The branch deck holds the CMFB node by its settled equation, and the opamp bench settles the real
# switched-capacitor CMFB in a transient. 2 uA is less than the IBIAS or a booster branch.

def test_branches_at_tt_add_up_to_the_opamp_bench(tmp_path):
    run = run_branches("tt", tmp_path / "branches_tt", NETLIST)
    (tmp_path / "opamp").mkdir()
    bench = run_bench(OPAMP_BENCH, PASSIVES + NETLIST.read_text(), tmp_path / "opamp", ["supply_ua"])
    total_ua = 1e6 * sum(run["branches"].values())
    assert total_ua == pytest.approx(bench["supply_ua"][0], abs=2)
    assert total_ua == pytest.approx(OPAMP_BENCH_UA["tt"], abs=2)
