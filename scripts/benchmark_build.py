#!/usr/bin/env python3
import os
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loupgen.cells import REFERENCE  # noqa: E402

REPEATS = 3
KLAYOUT_PATH = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")

# PCELL SCRIPT
# One PCell instance is placed per finger, dummies included. KLayout evaluates each variant once and the
# instances share it, so the top cell is flattened before writing to give the same device shapes as loupgen's
# flat cells. Guard rings and routing have no counterpart here.
PCELL_SCRIPT = """
import time
import pya

start = time.perf_counter()
for name, devices in PLAN.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    x = 0
    for kind, w, l, count in devices:
        device = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": 1})
        pitch = device.bbox().width() + 500
        for _ in range(count):
            top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Point(x, 0))))
            x += pitch
    top.flatten(True)
    layout.write(f"{OUT}/{name}.gds")
print(f"elapsed {time.perf_counter() - start:.6f}")
"""


def fail(message):
    sys.exit(f"benchmark_build: {message}")


def run(command, out, env=None):
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    wall = time.perf_counter() - start
    if result.returncode:
        fail(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    missing = [name for name in REFERENCE if not (out / f"{name}.gds").is_file()]
    if missing:
        fail(f"{' '.join(command)} wrote no GDS for {', '.join(missing)}")
    return wall, result.stdout


def finger_plan(spice_dir):
    """Per cell, (kind, w, l, fingers) summed over the netlist's devices and dummies."""
    plan = {}
    for name in REFERENCE:
        counts = defaultdict(int)
        for line in (spice_dir / f"{name}.spice").read_text().splitlines():
            if not line.startswith("X"):
                continue
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            kind = "pmos" if "pmos" in fields[5] else "nmos"
            counts[kind, values["w"], values["l"]] += int(values["m"])
        plan[name] = [(*key, count) for key, count in counts.items()]
    return plan


def main():
    if not shutil.which("klayout"):
        fail("klayout is not on PATH")
    if not Path(KLAYOUT_PATH).is_dir():
        fail(f"no IHP SG13G2 KLayout tree at {KLAYOUT_PATH}")
    klayout_env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    walls = defaultdict(list)
    drawing = defaultdict(list)

    with tempfile.TemporaryDirectory(prefix="loupgen_benchmark_") as folder:
        folder = Path(folder)

        # SIDE BY SIDE RUNS
        plan = None
        for repeat in range(REPEATS):
            out = folder / f"loupgen{repeat}"
            wall, _ = run([sys.executable, "-m", "loupgen.cli", "build", "--out", str(out)], out / "gds")
            walls["loupgen"].append(wall)
            if plan is None:
                plan = finger_plan(out / "spice")
                script = folder / "pcells.py"
                script.write_text(f"PLAN = {plan!r}\n" + PCELL_SCRIPT)

            out = folder / f"pcells{repeat}"
            out.mkdir()
            wall, stdout = run(["klayout", "-zz", "-rd", f"OUT={out}", "-r", str(script)], out, klayout_env)
            walls["pcells"].append(wall)
            elapsed = [line.split()[1] for line in stdout.splitlines() if line.startswith("elapsed ")]
            if not elapsed:
                fail("the PCell script printed no elapsed time")
            drawing["pcells"].append(float(elapsed[0]))

        # IN-PROCESS DRAWING
        for repeat in range(REPEATS):
            out = folder / f"inprocess{repeat}"
            start = time.perf_counter()
            for name, make in REFERENCE.items():
                make().write(out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice")
            drawing["loupgen"].append(time.perf_counter() - start)

    fingers = sum(count for devices in plan.values() for *_, count in devices)
    print(f"{len(REFERENCE)} cells, {fingers} fingers, {REPEATS} runs a side, medians in seconds")
    print(f"{'side':<10}{'wall':>10}{'drawing':>10}")
    for side in ("loupgen", "pcells"):
        print(f"{side:<10}{statistics.median(walls[side]):>10.3f}{statistics.median(drawing[side]):>10.3f}")
    ratio = statistics.median(walls["loupgen"]) / statistics.median(walls["pcells"])
    print(f"wall ratio loupgen / pcells: {ratio:.2f}")
    ratio = statistics.median(drawing["loupgen"]) / statistics.median(drawing["pcells"])
    print(f"drawing ratio loupgen / pcells: {ratio:.2f}")


if __name__ == "__main__":
    main()
