import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from loupgen import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cli"
MODULES = ["cli_design", "cli_empty_cells", "cli_no_cells", "cli_missing_import", "cli_raising", "cli_cells_list",
           "cli_cells_not_callable"]

# A console script starts with its own folder on sys.path, never the working directory. The venv's script
# imports the installed copy of loupgen, so this launcher takes the checkout's package through a link, to avoid
# putting the project root (and with it mdac) on the path.
LAUNCHER = """import os
import sys
sys.path.insert(1, {package!r})
import loupgen.cli
assert os.path.realpath(loupgen.cli.__file__).startswith({root!r}), loupgen.cli.__file__
sys.exit(loupgen.cli.main())
"""


def console_script(folder):
    package = folder / "package"
    package.mkdir()
    (package / "loupgen").symlink_to(ROOT / "loupgen")
    launcher = folder / "bin" / "loupgen"
    launcher.parent.mkdir()
    launcher.write_text(LAUNCHER.format(package=str(package), root=str(ROOT)))
    return [sys.executable, str(launcher)]


@pytest.fixture
def in_cases(monkeypatch):
    """Works in the case folder with neither it nor the working directory on sys.path, as a console script does."""
    monkeypatch.chdir(CASES)
    monkeypatch.setattr(sys, "path", [entry for entry in sys.path if entry not in ("", str(CASES))])
    for name in MODULES:
        monkeypatch.delitem(sys.modules, name, raising=False)
    yield
    for name in MODULES:
        sys.modules.pop(name, None)


# WORKING DIRECTORY

def test_design_module_is_found_in_the_working_directory(in_cases, tmp_path):
    assert importlib.util.find_spec("cli_design") is None
    path = list(sys.path)
    assert cli.main(["build", "--from", "cli_design", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "gds" / "cli_mirror.gds").stat().st_size > 0
    assert ".subckt cli_mirror" in (tmp_path / "spice" / "cli_mirror.spice").read_text()
    assert sys.path == path


def test_console_script_builds_the_design_from_the_project_root(tmp_path):
    out = tmp_path / "layout"
    result = subprocess.run([*console_script(tmp_path), "build", "--from", "mdac.layout", "--out", str(out)],
                            cwd=ROOT, env=dict(os.environ, PYTHONPATH=""), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "built mdac_comp\nbuilt mdac_ota\n"
    assert (out / "gds" / "mdac_comp.gds").stat().st_size > 0
    assert (out / "gds" / "mdac_ota.gds").stat().st_size > 0


def test_console_script_refuses_with_one_line(tmp_path):
    result = subprocess.run([*console_script(tmp_path), "build", "--from", "cli_raising", "--out",
                             str(tmp_path / "out")], cwd=CASES, env=dict(os.environ, PYTHONPATH=""),
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr == "loupgen: cannot import cli_raising: RuntimeError: design module stopped on purpose\n"


def test_module_run_from_another_folder_builds_its_design(tmp_path):
    result = subprocess.run([sys.executable, "-m", "loupgen.cli", "build", "--from", "cli_design", "--out",
                             str(tmp_path)], cwd=CASES, env=dict(os.environ, PYTHONPATH=str(ROOT)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "built cli_mirror\n"


def test_help_names_the_working_directory(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["build", "--help"])
    assert stop.value.code == 0
    assert "working directory" in " ".join(capsys.readouterr().out.split())


# REFUSALS

@pytest.mark.parametrize("source, message", [
    ("", "--from needs a module name"),
    (" ", "--from needs a module name"),
    ("cli_empty_cells", "CELLS in cli_empty_cells is empty"),
    ("cli_no_cells", "cli_no_cells has no CELLS table"),
    ("cli_missing_import",
     "cannot import cli_missing_import: ModuleNotFoundError: No module named 'cli_missing_dependency'"),
    ("cli_raising", "cannot import cli_raising: RuntimeError: design module stopped on purpose"),
    ("cli_nosuchmodule", "cannot import cli_nosuchmodule: ModuleNotFoundError: No module named 'cli_nosuchmodule'"),
    ("cli_cells_list", "CELLS in cli_cells_list is a list, not a table of cell names"),
    ("cli_cells_not_callable", "CELLS in cli_cells_not_callable must map cell names to functions"),
])
def test_bad_design_module_is_refused(in_cases, tmp_path, capsys, source, message):
    out = tmp_path / "out"
    assert cli.main(["build", "--from", source, "--out", str(out)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith(f"loupgen: {message}")
    assert captured.err.count("\n") == 1
    assert captured.out == ""
    assert not out.exists()


def test_unknown_reference_cell_is_refused(tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path / "out"), "lg_nothing"]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("loupgen: unknown cell lg_nothing")
    assert captured.err.count("\n") == 1
    assert not (tmp_path / "out").exists()


# WRITE FAILURES

def test_output_below_a_file_is_refused(in_cases, tmp_path, capsys):
    blocker = tmp_path / "blocker"
    blocker.write_text("")
    assert cli.main(["build", "--from", "cli_design", "--out", str(blocker)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("loupgen: cannot write")
    assert captured.err.count("\n") == 1
    assert captured.out == ""


def test_directory_in_place_of_the_gds_is_refused(in_cases, tmp_path, capsys):
    (tmp_path / "gds" / "cli_mirror.gds").mkdir(parents=True)
    assert cli.main(["build", "--from", "cli_design", "--out", str(tmp_path)]) == 2
    captured = capsys.readouterr()
    assert captured.err.startswith("loupgen: cannot write")
    assert captured.err.count("\n") == 1
    assert not list(tmp_path.rglob("*.partial.*"))
