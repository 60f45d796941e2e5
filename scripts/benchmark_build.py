#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
import time
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from loupgen.cells import REFERENCE  # noqa: E402
from loupgen.tech import MODELS  # noqa: E402

KLAYOUT_PATH = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
PCELLS = {model: kind for kind, model in MODELS.items()}  # model: SG13_dev PCell
LOUPGEN_ONLY = {"cap_cmim", "rppd"}
LENGTH = re.compile(r"\d+(\.\d+)?u")

# PCELL SCRIPT
# One PCell instance is placed per finger, dummies included. KLayout evaluates each variant once and the
# instances share it, so the top cell is flattened before writing to give the same device shapes as loupgen's
# flat cells. Guard rings, routing and capacitors have no counterpart here.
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


class BenchmarkError(Exception):
    pass


def fail(message):
    sys.exit(f"benchmark_build: {message}")


def run(command, out, names, env=None):
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    wall = time.perf_counter() - start
    if result.returncode:
        raise BenchmarkError(f"{' '.join(command)} exited with {result.returncode}\n{result.stdout}{result.stderr}")
    missing = [name for name in names if not (out / f"{name}.gds").is_file()]
    if missing:
        raise BenchmarkError(f"{' '.join(command)} wrote no GDS for {', '.join(missing)}")
    return wall, result.stdout


# NETLIST READING

def read_subcircuits(path):
    subcircuits = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        where = f"{path.name} line {number}"
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise BenchmarkError(f"{where}: misplaced or empty .subckt")
            current = fields[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise BenchmarkError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x") and current is not None:
            subcircuits[current].append((where, fields))
        else:
            raise BenchmarkError(f"{where}: unparsed line {line.strip()!r}")
    if current is not None:
        raise BenchmarkError(f"{path.name} ends inside subcircuit {current}")
    return subcircuits


def instance(where, fields):
    """The model, net count and parameters of an X line."""
    positional = [field for field in fields[1:] if "=" not in field]
    named = [field.split("=", 1) for field in fields[1:] if "=" in field]
    if not positional or any("=" in field for field in fields[1:len(positional) + 1]):
        raise BenchmarkError(f"{where}: parameters before the model in {' '.join(fields)!r}")
    parameters = dict(named)
    if len(parameters) < len(named) or any(not key or not value for key, value in named):
        raise BenchmarkError(f"{where}: garbled parameters in {' '.join(fields)!r}")
    return positional[-1], len(positional) - 1, parameters


def whole_number(where, parameters, key):
    value = parameters.get(key, "1")
    if not value.isdigit() or int(value) < 1:
        raise BenchmarkError(f"{where}: {key}={value} is no positive whole number")
    return int(value)


def devices(name, subcircuits, multiplier=1, parents=()):
    """Fingers a (PCell, w, l) and units a loupgen-only model in a subcircuit, with its parts expanded."""
    if name in parents:
        raise BenchmarkError(f"subcircuit {name} contains itself")
    fingers, others = Counter(), Counter()
    for where, fields in subcircuits[name]:
        model, nets, parameters = instance(where, fields)
        count = multiplier * whole_number(where, parameters, "m")
        if model in PCELLS:
            if nets != 4:
                raise BenchmarkError(f"{where}: {model} with {nets} nets instead of 4")
            for key in ("w", "l"):
                if not LENGTH.fullmatch(parameters.get(key, "")):
                    raise BenchmarkError(f"{where}: {key}={parameters.get(key, '')} is no length in um")
            fingers[PCELLS[model], parameters["w"], parameters["l"]] += count * whole_number(where, parameters, "ng")
        elif model in LOUPGEN_ONLY:
            others[model] += count
        elif model in subcircuits:
            inner_fingers, inner_others = devices(model, subcircuits, count, (*parents, name))
            fingers.update(inner_fingers)
            others.update(inner_others)
        else:
            raise BenchmarkError(f"{where}: unknown model {model}")
    return fingers, others


def finger_plan(spice_dir, names):
    """Per cell, its MOS fingers as (PCell, w, l, count) and the units of the models PCells do not place.

    A composed or stacked cell's file holds its parts as subcircuits, and their devices count once for every
    instance of the part."""
    plan, others = {}, {}
    for name in names:
        path = spice_dir / f"{name}.spice"
        if not path.is_file():
            raise BenchmarkError(f"no netlist {path}")
        subcircuits = read_subcircuits(path)
        if name not in subcircuits:
            raise BenchmarkError(f"{path.name} has no subcircuit {name}")
        fingers, others[name] = devices(name, subcircuits)
        plan[name] = [(*key, count) for key, count in fingers.items()]
    return plan, others


# SIDE BY SIDE RUNS

def measure(repeats, folder, klayout_env):
    subprocess_build = [sys.executable, "-m", "loupgen.cli", "build"]
    out = folder / "plan"
    run([*subprocess_build, "--out", str(out)], out / "gds", REFERENCE)
    plan, others = finger_plan(out / "spice", REFERENCE)
    names = [name for name in REFERENCE if plan[name]]
    if not names:
        raise BenchmarkError("no reference cell holds a MOS device")
    script = folder / "pcells.py"
    script.write_text(f"PLAN = {({name: plan[name] for name in names})!r}\n" + PCELL_SCRIPT)

    walls = {"loupgen": [], "pcells": []}
    drawing = {"loupgen": [], "pcells": []}
    for repeat in range(repeats):
        out = folder / f"loupgen{repeat}"
        wall, _ = run([*subprocess_build, "--out", str(out), *names], out / "gds", names)
        walls["loupgen"].append(wall)

        out = folder / f"pcells{repeat}"
        out.mkdir()
        wall, stdout = run(["klayout", "-zz", "-rd", f"OUT={out}", "-r", str(script)], out, names, klayout_env)
        walls["pcells"].append(wall)
        elapsed = [line.split() for line in stdout.splitlines() if line.startswith("elapsed ")]
        if len(elapsed) != 1 or len(elapsed[0]) != 2 or not re.fullmatch(r"\d+\.\d+", elapsed[0][1]):
            raise BenchmarkError(f"the PCell script printed no single elapsed time\n{stdout}")
        drawing["pcells"].append(float(elapsed[0][1]))

    # IN-PROCESS DRAWING
    for repeat in range(repeats):
        out = folder / f"inprocess{repeat}"
        start = time.perf_counter()
        for name in names:
            REFERENCE[name]().write(out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice")
        drawing["loupgen"].append(time.perf_counter() - start)
    return names, plan, others, walls, drawing


def report(repeats, names, plan, others, walls, drawing):
    fingers = sum(count for name in names for *_, count in plan[name])
    print(f"built {', '.join(names)}")
    print(f"{len(names)} cells, {fingers} MOS fingers, {repeats} {'run' if repeats == 1 else 'runs'} a side, "
          "medians in seconds")
    for name in REFERENCE:
        units = ", ".join(f"{count} {model}" for model, count in sorted(others[name].items()))
        if name not in names:
            print(f"left out {name}, which holds no MOS device for a PCell to place ({units or 'no device'})")
        elif units:
            print(f"drawn by loupgen only: {units} in {name}")
    print(f"{'side':<10}{'wall':>10}{'drawing':>10}")
    for side in ("loupgen", "pcells"):
        print(f"{side:<10}{statistics.median(walls[side]):>10.3f}{statistics.median(drawing[side]):>10.3f}")
    ratio = statistics.median(walls["loupgen"]) / statistics.median(walls["pcells"])
    print(f"wall ratio loupgen / pcells: {ratio:.2f}")
    ratio = statistics.median(drawing["loupgen"]) / statistics.median(drawing["pcells"])
    print(f"drawing ratio loupgen / pcells: {ratio:.2f}")


def positive(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is no positive whole number")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the reference cells drawn by loupgen against kit PCells.")
    parser.add_argument("--repeats", type=positive, default=3,
                        help="runs a side (default 3). One run a side takes every step and suits a quick test.")
    args = parser.parse_args(argv)

    if not shutil.which("klayout"):
        fail("klayout is not on PATH")
    if not Path(KLAYOUT_PATH).is_dir():
        fail(f"no IHP SG13G2 KLayout tree at {KLAYOUT_PATH}")
    klayout_env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    try:
        with tempfile.TemporaryDirectory(prefix="loupgen_benchmark_") as folder:
            results = measure(args.repeats, Path(folder), klayout_env)
    except BenchmarkError as error:
        fail(str(error))
    report(args.repeats, *results)


if __name__ == "__main__":
    main()
