import os
import shutil
import subprocess
import sys
from pathlib import Path

SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def fill(template, values):
    for key, value in values.items():
        template = template.replace(key, str(value))
    return template


def run_deck(folder, files, deck, timeout, who):
    """Writes files into folder, runs ngspice on deck there with one thread and returns its standard output."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice 45 loads devices on two threads whatever OMP_NUM_THREADS says, so the copy sets one.
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    for name, text in files.items():
        (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        sys.exit(f"{who}: ngspice failed in {folder}, see run.log")
    return result.stdout
