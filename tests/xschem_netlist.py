import os
import shutil
import subprocess

import pytest

from mdac import sizing

XSCHEMRC = sizing.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def netlist_with_xschem(schematic, folder):
    """The schematic's netlist written the way `make netlists` writes it, into folder, with a HOME of its own
    because xschem keeps its recent files there."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail(f"xschem is not on the PATH, so {schematic.name} cannot be netlisted")
    if not XSCHEMRC.is_file():
        pytest.fail(f"the kit's xschemrc {XSCHEMRC} is missing")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    run = subprocess.run(
        [xschem, "-q", "-x", "-n", "-s", "--rcfile", str(XSCHEMRC),
         "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder), schematic.name],
        cwd=schematic.parent, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True)
    path = folder / (schematic.stem + ".spice")
    if run.returncode != 0 or not path.is_file() or path.stat().st_size == 0:
        pytest.fail(f"xschem wrote no netlist (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    return path
