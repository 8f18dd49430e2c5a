import argparse
import sys

from . import fits, flow, kit
from .calibrate import CalibrationError
from .fit import FitError
from .kit import KitError
from .liberty import LibertyError
from .measure import MeasureError
from .model import ModelError
from .netlist import NetlistError
from .spice import SpiceError

ERRORS = (KitError, NetlistError, SpiceError, FitError, ModelError, CalibrationError, LibertyError, MeasureError,
          fits.FitsError)


def lib(args):
    cells = args.cell or kit.library_cells()
    for name in args.corner:
        build = flow.build_corner(name, cells)
        if build.cells:
            print(f"{name}: wrote {', '.join(build.cells)} to {build.library}")
        else:
            print(f"{name}: no cell passed; wrote a library without cells to {build.library}")
        for cell, reason in build.left_out.items():
            print(f"{name}: left out {cell}: {reason}")
    return 0


def fit_corners(args):
    table, problems = fits.main(args.corner, args.cell, args.rst)
    for name, entry in sorted(table.items()):
        if entry["misses"]:
            for record in entry["misses"]:
                print(f"{name}: miss {fits.miss_text(record)}")
        else:
            worst = max(entry["devices"], key=lambda record: record["worst"])
            print(f"{name}: within bound, worst {fits.miss_text(worst)}")
    print(f"report: {fits.REPORT}")
    for problem in problems:
        print(f"niscale: list: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="niscale")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("lib", help="characterise cells at corners and write Liberty")
    build.add_argument("--corner", action="append", required=True)
    build.add_argument("--cell", action="append")
    build.add_argument("--kit", default=kit.KIT)
    fitting = commands.add_parser("fits", help="fit every device geometry of the cells at every corner")
    fitting.add_argument("--corner", action="append")
    fitting.add_argument("--cell", action="append")
    fitting.add_argument("--rst", help="also write the document tables to this file")
    fitting.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        return fit_corners(args) if args.command == "fits" else lib(args)
    except ERRORS as error:
        print(f"niscale: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
