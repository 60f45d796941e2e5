import json
import math
import re
import subprocess
import sys
from pathlib import Path

from .devices import ROOT
from .equations import SizingError
from .settling import BENCH_FIGURES, BENCH_RESULT, CORNER, LOOP_FIGURES

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
COMMAND = "python -m mdac.sizing.bench_result"


def read_log(path, names):
    """The last value printed under each name in an ngspice log that reported no error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{path} cannot be read: {error}") from error
    lines = text.splitlines()
    errors = [line for line in lines if ERROR.match(line)]
    if errors:
        raise SizingError(f"{path} reports: {errors[0]}")
    printed = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            printed[match[1]] = match[2]
    figures = {}
    for name in names:
        if name not in printed:
            raise SizingError(f"{name} is not printed in {path}")
        try:
            value = float(printed[name])
        except ValueError as error:
            raise SizingError(f"{name} in {path} is not a number: {printed[name]!r}") from error
        if not math.isfinite(value):
            raise SizingError(f"{name} in {path} is not finite: {printed[name]!r}")
        figures[name] = value
    return figures


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise SizingError("git rev-parse failed: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "mdac", "signoff"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: {COMMAND} SETTLING_RUN LOOP_RUN (folders given to signoff sim --out)", file=sys.stderr)
        return 2
    settling_run, loop_run = argv
    settling = read_log(Path(settling_run) / "spec" / "settling" / CORNER / "run.log", BENCH_FIGURES)
    loop = read_log(Path(loop_run) / "spec" / "loop" / CORNER / "run.log", LOOP_FIGURES)
    result = {
        "command": f"{COMMAND} {settling_run} {loop_run}",
        "commit": commit(),
        "run": f"signoff sim signoff/mdac.toml settling --schematic --out {settling_run}; "
               f"signoff sim signoff/mdac.toml loop --schematic --corner {CORNER} --out {loop_run}",
        "corner": CORNER,
        "settling": settling,
        "loop": loop,
    }
    BENCH_RESULT.write_text(json.dumps(result, indent=2) + "\n")
    print(f"wrote {BENCH_RESULT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
