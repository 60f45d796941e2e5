import argparse
import importlib
import sys
from collections.abc import Mapping
from contextlib import contextmanager
from pathlib import Path

from . import matching
from .cells import REFERENCE
from .errors import LoupgenError, WriteError


class Refused(LoupgenError):
    """A request that the command line turns down with exit status 2."""


def one_line(error):
    return " ".join(str(error).split())


@contextmanager
def working_directory_on_path():
    # A console script starts with its own folder first on sys.path, not the working directory as python -m
    # does, so design modules of the project at hand are found only through this entry.
    entry = str(Path.cwd())
    sys.path.insert(0, entry)
    try:
        yield
    finally:
        if entry in sys.path:
            sys.path.remove(entry)


def design_cells(source):
    if not source.strip():
        raise Refused("--from needs a module name")
    try:
        module = importlib.import_module(source)
    except Exception as error:
        raise Refused(f"cannot import {source}: {type(error).__name__}: {one_line(error)}") from error
    if not hasattr(module, "CELLS"):
        raise Refused(f"{source} has no CELLS table")
    cells = module.CELLS
    if not isinstance(cells, Mapping):
        raise Refused(f"CELLS in {source} is a {type(cells).__name__}, not a table of cell names")
    if not cells:
        raise Refused(f"CELLS in {source} is empty")
    for name, make in cells.items():
        if not isinstance(name, str) or not name or not callable(make):
            raise Refused(f"CELLS in {source} must map cell names to functions, not {name!r} to {make!r}")
    return cells


def build(args):
    with working_directory_on_path():
        cells = REFERENCE if args.source is None else design_cells(args.source)
        names = args.cells or list(cells)
        unknown = [n for n in names if n not in cells]
        if unknown:
            raise Refused(f"unknown cell {', '.join(unknown)}, known cells are {', '.join(cells)}")

        out = Path(args.out)
        for name in names:
            primitive = cells[name]()
            try:
                primitive.write(out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice")
            except WriteError:
                raise
            except OSError as error:
                raise Refused(f"cannot write {name}: {one_line(error)}") from error
            print(f"built {name}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loupgen")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="draw the reference cells and write their GDS and netlists")
    builder.add_argument("cells", nargs="*")
    builder.add_argument("--out", default="build")
    builder.add_argument("--from", dest="source", metavar="MODULE",
                         help="build the cells of a design module (its CELLS table) instead of the reference "
                              "cells. The module is looked up in the working directory first, then on the "
                              "Python path.")
    builder.set_defaults(handler=build)
    checker = commands.add_parser("check", help="check guard rings, dummies and centroids of the matched groups in GDS files")
    checker.add_argument("files", nargs="+")
    checker.set_defaults(handler=lambda args: matching.run(args.files))
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except LoupgenError as error:
        print(f"loupgen: {one_line(error)}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
