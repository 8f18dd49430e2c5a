import argparse
import sys

from . import flow, kit
from .calibrate import CalibrationError
from .fit import FitError
from .kit import KitError
from .liberty import LibertyError
from .measure import MeasureError
from .model import ModelError
from .netlist import NetlistError
from .spice import SpiceError

ERRORS = (KitError, NetlistError, SpiceError, FitError, ModelError, CalibrationError, LibertyError, MeasureError)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="niscale")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("lib", help="characterise cells at corners and write Liberty")
    build.add_argument("--corner", action="append", required=True)
    build.add_argument("--cell", action="append")
    build.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    try:
        kit.check_kit(args.kit)
        return lib(args)
    except ERRORS as error:
        print(f"niscale: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
