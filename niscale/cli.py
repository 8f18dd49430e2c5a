import argparse
import json
import sys
from pathlib import Path

from . import fits, flow, kit, runner
from .calibrate import CalibrationError
from .checks.pending import PendingError
from .fit import FitError
from .flow import CornerError
from .kit import KitError
from .liberty import LibertyError
from .measure import MeasureError
from .model import ModelError
from .netlist import NetlistError
from .solver import SolverError
from .spice import SpiceError

ERRORS = (KitError, NetlistError, SpiceError, FitError, ModelError, CalibrationError, LibertyError, MeasureError,
          CornerError, SolverError, fits.FitsError, PendingError)


def build_one(job):
    name, cells, folder = job
    return flow.build_corner(name, cells, folder=folder)


def lib(args):
    cells = args.cell or kit.library_cells()
    if args.workers is not None and args.workers < 1:
        raise CornerError(f"--workers {args.workers}: at least one worker is needed")
    workers = min(args.workers or 1, len(args.corner))
    folder = Path(args.out) if args.out else flow.LIB
    if workers > 1:
        # one corner per worker; each corner runs its lattice beside its fit, so a worker may use two cores
        outcomes = runner.run_all(build_one, [(name, cells, folder) for name in args.corner], workers)
    else:
        outcomes = []
        for name in args.corner:
            try:
                outcomes.append((flow.build_corner(name, cells, folder=folder), None))
            except ERRORS as error:
                outcomes.append((None, error))
    failed = []
    for name, (build, error) in zip(args.corner, outcomes):
        if error is not None and not isinstance(error, ERRORS):
            raise error
        if error is not None:
            print(f"niscale: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        if build.cells:
            print(f"{name}: wrote {', '.join(build.cells)} to {build.library}")
        else:
            print(f"{name}: no cell passed; wrote a library without cells to {build.library}")
        kept = [cell for cell in [*build.cells, *build.left_out] if cell not in build.built]
        if kept:
            print(f"{name}: kept {', '.join(kept)} from an earlier build of this corner")
        for cell, reason in build.left_out.items():
            print(f"{name}: left out {cell}: {reason}")
    if failed:
        print(f"niscale: no library written at {', '.join(failed)}", file=sys.stderr)
        return 2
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


def written(args):
    """The corners whose library holds a cell, on one line for make. A corner whose build left every cell out
    is not printed, and must stand on the list as a corner left out."""
    from .checks import pending

    rows = [row.key for row in pending.read_rows(args.pending)]
    found, problems = [], []
    for name in args.corner:
        corner = kit.corner(name)
        build = flow.library_path(corner, flow.LIB).parent / "build.json"
        try:
            data = json.loads(build.read_text())
            cells, left_out = list(data["cells"]), dict(data["left_out"])
        except (OSError, ValueError, KeyError, TypeError) as error:
            problems.append(f"{name}: cannot read {build} ({error}); build the corner first")
            continue
        if cells:
            found.append(name)
            continue
        row = f"sg13g2:liberty:{name}/present"
        if not left_out:
            problems.append(f"{name}: the build wrote no cell and left none out")
        elif not any(pending.matches(key, row) for key in rows):
            problems.append(f"{name}: every cell was left out, and {row} is not on {args.pending}")
        else:
            print(f"niscale: {name}: every cell left out and listed as {row}, so its gates do not run",
                  file=sys.stderr)
    if not found and not problems:
        problems.append(f"no library of {', '.join(args.corner)} holds a cell")
    for problem in problems:
        print(f"niscale: {problem}", file=sys.stderr)
    print(" ".join(found))
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="niscale")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("lib", help="characterise cells at corners and write Liberty")
    build.add_argument("--corner", action="append", required=True)
    build.add_argument("--cell", action="append")
    build.add_argument("--kit", default=kit.KIT)
    build.add_argument("--workers", type=int, help="corners built at once (default 1)")
    build.add_argument("--out", help="library folder (default build/lib); a corner's library there holds every "
                       "cell built into it")
    fitting = commands.add_parser("fits", help="fit every device geometry of the cells at every corner")
    fitting.add_argument("--corner", action="append")
    fitting.add_argument("--cell", action="append")
    fitting.add_argument("--rst", help="also write the document tables to this file")
    fitting.add_argument("--kit", default=kit.KIT)
    listing = commands.add_parser("written", help="print the built corners whose library holds a cell")
    listing.add_argument("--corner", action="append", required=True)
    listing.add_argument("--pending", default=str(kit.ROOT / "signoff" / "pending"))
    listing.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    commands = {"fits": fit_corners, "lib": lib, "written": written}
    try:
        kit.check_kit(args.kit)
        return commands[args.command](args)
    except ERRORS as error:
        print(f"niscale: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
