import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from loupgen import cli
from loupgen.cells import REFERENCE

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "benchmark_build.py"
CASES = Path(__file__).parent / "cases" / "benchmark"

spec = importlib.util.spec_from_file_location("benchmark_build", SCRIPT)
benchmark = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benchmark)


def plan_of(name):
    plan, others = benchmark.finger_plan(CASES, [name])
    return plan[name], others[name]


# FINGER PLAN

def test_parts_count_once_for_every_instance():
    fingers, others = plan_of("bench_composed")
    assert fingers == [("nmos", "2u", "1u", 9), ("pmos", "1u", "0.5u", 4)]
    assert others == {"cap_cmim": 3}


def test_cell_without_mos_has_an_empty_plan():
    fingers, others = plan_of("bench_caps_only")
    assert fingers == []
    assert others == {"cap_cmim": 5}


def test_one_finger_is_counted():
    assert plan_of("bench_m1") == ([("nmos", "2u", "1u", 1)], {})


@pytest.mark.parametrize("name, message", [
    ("bench_m0", "m=0 is no positive whole number"),
    ("bench_garbled_m", "m=two is no positive whole number"),
    ("bench_no_w", "w= is no length"),
    ("bench_three_nets", "3 nets instead of 4"),
    ("bench_five_nets", "5 nets instead of 4"),
    ("bench_parameter_first", "parameters before the model"),
    ("bench_unknown_model", "unknown model nokit_res"),
    ("bench_raw_mosfet", "unparsed line"),
    ("bench_wrong_top", "has no subcircuit bench_wrong_top"),
    ("bench_unended", "ends inside subcircuit bench_unended"),
    ("bench_loop", "subcircuit bench_loop contains itself"),
    ("bench_missing", "no netlist"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(benchmark.BenchmarkError, match=message):
        benchmark.finger_plan(CASES, [name])


def test_reference_cells_plan_through_their_parts(tmp_path):
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    plan, others = benchmark.finger_plan(tmp_path / "spice", REFERENCE)
    fingers = {name: sum(count for *_, count in devices) for name, devices in plan.items()}
    assert fingers["lg_caps"] == 0
    assert fingers["lg_compose"] == 20
    assert fingers["lg_stack"] == 30
    assert others["lg_caps"] == {"cap_cmim": 36}
    assert all(fingers[name] > 0 for name in REFERENCE if name not in ("lg_caps", "lg_resistor"))


# ARGUMENTS AND TOOLS

@pytest.mark.parametrize("repeats", ["0", "-1", "one", ""])
def test_repeats_below_one_are_refused(repeats):
    with pytest.raises(SystemExit) as stop:
        benchmark.main(["--repeats", repeats])
    assert stop.value.code == 2


def test_missing_klayout_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--repeats", "1"], cwd=tmp_path,
                            env=dict(os.environ, PATH=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == "benchmark_build: klayout is not on PATH\n"


def test_missing_kit_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--repeats", "1"], cwd=tmp_path,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("benchmark_build: no IHP SG13G2 KLayout tree")


# SHORT RUN

def test_short_benchmark_builds_every_cell_with_mos(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--repeats", "1"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"built {', '.join(name for name in REFERENCE if name not in ('lg_caps', 'lg_resistor'))}"
    assert re.fullmatch(rf"{len(lines[0].split(', '))} cells, \d+ MOS fingers, 1 run a side, medians in seconds", lines[1])
    assert "left out lg_caps, which holds no MOS device for a PCell to place (36 cap_cmim)" in lines
    assert "drawn by loupgen only: 18 cap_cmim in lg_compose" in lines
    for side in ("loupgen", "pcells"):
        assert any(re.fullmatch(rf"{side} +\d+\.\d{{3}} +\d+\.\d{{3}}", line) for line in lines)
    for kind in ("wall", "drawing"):
        ratios = [line for line in lines if line.startswith(f"{kind} ratio loupgen / pcells: ")]
        assert len(ratios) == 1
        assert float(ratios[0].rsplit(" ", 1)[1]) > 0
