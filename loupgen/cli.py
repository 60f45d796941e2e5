import argparse
import importlib
import sys
from pathlib import Path

from . import matching
from .cells import REFERENCE
from .errors import ParameterError


def build(args):
    cells = REFERENCE
    if args.source:
        try:
            cells = importlib.import_module(args.source).CELLS
        except (ImportError, AttributeError) as error:
            print(f"loupgen: no cells in {args.source}: {error}", file=sys.stderr)
            return 2
    names = args.cells or list(cells)
    unknown = [n for n in names if n not in cells]
    if unknown:
        print(f"loupgen: unknown cell {', '.join(unknown)}; known: {', '.join(cells)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    for name in names:
        primitive = cells[name]()
        primitive.write(out / "gds" / f"{name}.gds", out / "spice" / f"{name}.spice")
        print(f"built {name}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loupgen")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="draw the reference cells and write their GDS and netlists")
    builder.add_argument("cells", nargs="*")
    builder.add_argument("--out", default="build")
    builder.add_argument("--from", dest="source", metavar="MODULE",
                         help="build the cells of a design module (its CELLS) instead of the reference cells")
    builder.set_defaults(handler=build)
    checker = commands.add_parser("check", help="check guard rings, dummies and centroids of the matched groups in GDS files")
    checker.add_argument("files", nargs="+")
    checker.set_defaults(handler=lambda args: matching.run(args.files))
    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except ParameterError as error:
        print(f"loupgen: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
