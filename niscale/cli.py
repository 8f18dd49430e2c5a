import argparse
import json
import os
import sys
from pathlib import Path

from . import fits, flow, inversion, kit, ondemand, runner
from .calibrate import CalibrationError
from .checks.unseen import UnseenError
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
          CornerError, SolverError, fits.FitsError, PendingError, ondemand.OnDemandError, UnseenError,
          inversion.InversionError)


def build_one(job):
    name, cells, folder, keep_listed = job
    return flow.build_corner(name, cells, folder=folder, keep_listed=keep_listed)


def corners_asked(args):
    """The corners of --corner, or the one of --supply, --temp and --process; each checked before anything runs."""
    given = [args.supply is not None, args.temp is not None]
    if args.corner and (any(given) or args.process):
        raise CornerError("give either --corner or --supply with --temp, not both")
    if args.corner:
        return [kit.corner(name) for name in args.corner]
    if not all(given):
        raise CornerError("give --corner, or --supply and --temp together (and --process, typ by default)")
    return [kit.make_corner(args.supply, args.temp, args.process or "typ")]


def on_demand(corner, cells, folder, workers):
    build, verdicts = ondemand.build(corner, cells, folder=folder, workers=workers)
    for name in cells:
        if name in verdicts:
            print(f"{corner.name}: {verdicts[name].text()}")
    for cell, reason in build.left_out.items():
        print(f"{corner.name}: left out {cell}: {reason}")
    if not build.cells:
        print(f"niscale: {corner.name}: no cell passed its unseen points", file=sys.stderr)
        return 1
    print(f"{corner.name}: wrote {', '.join(build.cells)} to {build.library}")
    if folder == flow.LIB:
        print(f"{corner.name}: signoff run {os.path.relpath(ondemand.SIGNOFF / f'{corner.name}.toml', kit.ROOT)}")
    return 0


def lib(args):
    cells = args.cell or kit.library_cells()
    if args.workers is not None and args.workers < 1:
        raise CornerError(f"--workers {args.workers}: at least one worker is needed")
    chosen = corners_asked(args)
    off = [corner for corner in chosen if not kit.listed(corner)]
    if off:
        if len(chosen) > 1:
            raise CornerError(f"{', '.join(corner.name for corner in off)}: a corner off the specification's list is "
                              "built alone")
        return on_demand(off[0], cells, Path(args.out) if args.out else flow.LIB, args.workers or 2)
    args.corner = [corner.name for corner in chosen]
    workers = min(args.workers or 1, len(args.corner))
    folder = Path(args.out) if args.out else flow.LIB
    if args.keep_listed and folder.resolve() == flow.LIB.resolve():
        raise CornerError("--keep-listed builds the listed cells, so it needs an --out folder of its own")
    if workers > 1:
        # one corner per worker; each corner runs its lattice beside its fit, so a worker may use two cores
        outcomes = runner.run_all(build_one, [(name, cells, folder, args.keep_listed) for name in args.corner],
                                  workers)
    else:
        outcomes = []
        for name in args.corner:
            try:
                outcomes.append((flow.build_corner(name, cells, folder=folder, keep_listed=args.keep_listed), None))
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


def invert_one(cell_name):
    results = []
    spice, surrogate = inversion.Spice(cell_name), inversion.Surrogate(cell_name)
    for edge in inversion.EDGES:
        item = inversion.crossing(cell_name, edge, spice, surrogate)
        inversion.save(item)
        results.append(item)
    return results


def invert(args):
    cells = args.cell or kit.library_cells()
    if args.workers is not None and args.workers < 1:
        raise CornerError(f"--workers {args.workers}: at least one worker is needed")
    if args.rst_only:
        results = [inversion.load(cell, edge) for cell in cells for edge in inversion.EDGES]
    else:
        outcomes = runner.run_all(invert_one, cells, min(args.workers or 1, len(cells)))
        results, failed = [], False
        for cell, (found, error) in zip(cells, outcomes):
            if error is not None and not isinstance(error, ERRORS):
                raise error
            if error is not None:
                print(f"niscale: inversion of {cell}: {error}", file=sys.stderr)
                failed = True
                continue
            results += found
        if failed:
            return 2
    for item in results:
        print(f"{item.cell} {item.edge}: {item.figure()}")
    if args.rst:
        command = "python -m niscale inversion --rst-only --rst " + args.rst + "".join(f" --cell {cell}" for cell in cells)
        Path(args.rst).write_text(inversion.rst(results, command))
        print(f"wrote {args.rst}")
    problems = inversion.list_problems(results, args.pending)
    for problem in problems:
        print(f"niscale: list: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="niscale")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("lib", help="characterise cells at corners and write Liberty")
    build.add_argument("--corner", action="append")
    build.add_argument("--supply", help="V; with --temp, a corner off the specification's list, "
                       "judged at its own unseen points")
    build.add_argument("--temp", help="C")
    build.add_argument("--process", help="typ (default), slow or fast, as the kit names corners")
    build.add_argument("--cell", action="append")
    build.add_argument("--kit", default=kit.KIT)
    build.add_argument("--workers", type=int, help="corners built at once (default 1)")
    build.add_argument("--out", help="library folder (default build/lib); a corner's library there holds every "
                       "cell built into it")
    build.add_argument("--keep-listed", action="store_true", help="build the cells that signoff/pending leaves "
                       "out as well, for the rows of the paths gate; needs --out")
    fitting = commands.add_parser("fits", help="fit every device geometry of the cells at every corner")
    fitting.add_argument("--corner", action="append")
    fitting.add_argument("--cell", action="append")
    fitting.add_argument("--rst", help="also write the document tables to this file")
    fitting.add_argument("--kit", default=kit.KIT)
    listing = commands.add_parser("written", help="print the built corners whose library holds a cell")
    listing.add_argument("--corner", action="append", required=True)
    listing.add_argument("--pending", default=str(kit.ROOT / "signoff" / "pending"))
    listing.add_argument("--kit", default=kit.KIT)
    inverting = commands.add_parser("inversion", help="the supply at which the 125 C delay equals the 25 C delay, "
                                    "from the surrogate and from ngspice, by cell and output edge")
    inverting.add_argument("--cell", action="append")
    inverting.add_argument("--workers", type=int, help="cells searched at once (default 1)")
    inverting.add_argument("--rst", help="also write the document table to this file")
    inverting.add_argument("--rst-only", action="store_true", help="read the last results instead of searching")
    inverting.add_argument("--pending", default=str(kit.ROOT / "signoff" / "pending"))
    inverting.add_argument("--kit", default=kit.KIT)
    args = parser.parse_args(argv)
    commands = {"fits": fit_corners, "lib": lib, "written": written, "inversion": invert}
    try:
        kit.check_kit(args.kit)
        return commands[args.command](args)
    except ERRORS as error:
        print(f"niscale: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
