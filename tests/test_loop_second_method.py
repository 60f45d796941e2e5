from pathlib import Path

import pytest

from benchdeck import NGSPICE_DIR, run_bench

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "mdac" / "benches" / "loop.sp"
GATE_BREAK = ROOT / "mdac" / "study" / "loop_gate_break.sp"
NETLIST = ROOT / "build" / "spice" / "mdac_ota.spice"
STATES = [1, 0, -1]  # order of the bench's DAC states

# The assembled header reads only the transistor models, and the op amp also holds rppd and cap_cmim.
PASSIVES = (f".lib {NGSPICE_DIR}/models/cornerRES.lib res_typ\n"
            f".lib {NGSPICE_DIR}/models/cornerCAP.lib cap_typ\n")


def both_methods(netlist, folder):
    cells = PASSIVES + Path(netlist).read_text()
    (folder / "bench").mkdir()
    (folder / "gate_break").mkdir()
    bench = run_bench(BENCH, cells, folder / "bench", ["pm_state_deg", "ugf_state_mhz"])
    gate = run_bench(GATE_BREAK, cells, folder / "gate_break", ["pm_deg", "ugf_mhz"])
    assert len(bench["pm_state_deg"]) == len(STATES)
    zero = STATES.index(0)
    return {
        "bench_pm_deg": bench["pm_state_deg"][zero],
        "bench_ugf_mhz": bench["ugf_state_mhz"][zero],
        "gate_pm_deg": gate["pm_deg"][0],
        "gate_ugf_mhz": gate["ugf_mhz"][0],
    }


# SECOND METHOD
# The bench's double injection at the outputs against the loop broken at the input gates, both in
# the zero state at tt. Two degrees and 5 % catch a swapped sense or a crossover off by a factor of 2.
def test_gate_break_agrees_with_the_bench(tmp_path):
    figures = both_methods(NETLIST, tmp_path)
    assert figures["gate_pm_deg"] == pytest.approx(figures["bench_pm_deg"], abs=2)
    assert figures["gate_ugf_mhz"] == pytest.approx(figures["bench_ugf_mhz"], rel=0.05)
