import math
import os
import re
import shutil
import subprocess
from pathlib import Path

NGSPICE_DIR = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
MODELS = NGSPICE_DIR / "models/cornerMOSlv.lib"
TIMEOUT = 120  # guard against a hung run, never a pass criterion

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def assemble(bench, standins, seed=None):
    body = Path(bench).read_text().split("\n", 1)[1]
    header = [
        f"* {Path(bench).stem} with stand-in cells",
        f".lib {MODELS} mos_tt" + "_mismatch" * (seed is not None),
        *[f".option seed={seed}"] * (seed is not None),
        ".param vdd=1.2",
        ".temp 27",
    ]
    return "\n".join(header) + "\n" + standins.rstrip() + "\n" + body


def run_bench(bench, standins, folder, figures, seed=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")

    # SIMULATION
    folder = Path(folder)
    (folder / "deck.sp").write_text(assemble(bench, standins, seed))
    # ngspice 45 loads devices on two threads whatever OMP_NUM_THREADS says, so the copy sets one.
    (folder / ".spiceinit").write_text((NGSPICE_DIR / ".spiceinit").read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT="/opt/pdk", PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as timeout:
        raise BenchError(f"ngspice did not finish within {TIMEOUT} s") from timeout
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}:\n{log}")
    errors = [line for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError("ngspice reported:\n" + "\n".join(errors))

    # FIGURES
    printed = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed.setdefault(match[1], []).append(match[2])
    result = {}
    for name in figures:
        if name not in printed:
            raise BenchError(f"{name} was not printed:\n{run.stdout}")
        try:
            values = [float(text) for text in printed[name]]
        except ValueError as bad:
            raise BenchError(f"{name} is not a number: {printed[name]}") from bad
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{name} is not finite: {printed[name]}")
        result[name] = values
    return result
